.. ==============================================================================
.. design_review.rst -- faults found in the plan and what covers them
.. ==============================================================================

Design review
=============

1. Method
---------

The plan was reviewed before any circuit was built, by reviewers who had only
the specification, the locked limits and the plan, and who worked each case by
calculation. A second review of the plan added four cases, each of which was
then run as the shortest simulation that shows it. The table below keeps every
finding with its failing case, its severity, the fix and the bench or row that
covers it. Every bench named here runs in ``signoff run signoff/riolt.toml``.

2. Findings
-----------

The first eight findings come from the review before design, the last four
from the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The 16 GHz transformer tuned side by side splits into modes near 12 and
       30 to 41 GHz, leaving 70 to 84 ohm at -90 degrees at 16 GHz. The
       enhancement falls to about 1.2 times and the lock width ratio to 0.8.
     - serious
     - The coupled pair is tuned as one network (C_A = C_B = 73 fF with
       devices and wiring, k = 0.8) and wound so that the 16 GHz mode carries
       v(B) = -v(A).
     - Bench xfmr_ac at every corner, rows transformer_peak,
       transformer_phase and transformer_modes. Rows lock_width and
       enhancement_ratio.
   * - 2
     - A shunt coil at the collector with a series cmim to the load gives at
       most the collector swing on 150 ohm, under 250 mV, and a larger swing
       breaks the stress limit.
     - serious
     - A series cmim at the collector and a shunt coil L_M at the pin, so the
       collector sees about 75 ohm.
     - Rows output_amplitude (bench band) and vce_peak (bench stress).
   * - 3
     - A DC sweep of the cross-coupled pair sees only the Early conductance,
       because the bases are AC-coupled, so a model fitted to it would not
       oscillate.
     - serious
     - The model takes its conductance from a describing-function bench at
       24 GHz with the real base network.
     - Not built yet: the model and its bench stand on the pending list.
   * - 4
     - A high-impedance input gives 17 VT of drive, so pairs biased near
       threshold draw 6 to 13 mA and saturate.
     - serious
     - A 2 x 50 ohm rppd termination, a class C push-push pair with emitter
       degeneration, and currents budgeted driven at 0 dBm.
     - Bench pairs_driven at every corner, rows pairs_peak_current and
       pairs_enhancement. Rows supply_power and vce_peak.
   * - 5
     - Stress read free-running at one lock phase misses the locked swing and
       the band-edge phase, and Q3/Q4 reach 1.50 to 1.59 V.
     - serious
     - The tank sits 0.2 V below the supply with a bounded swing, and the
       stress bench locks at 23.7, 24.0 and 24.3 GHz in both enable states.
     - Row vce_peak (bench stress) at every corner, 1.26 V, -40 and 85 C.
   * - 6
     - The trim did not reach the slow corner, so 24.3 GHz needed a 7.2 %
       lock width at 1.14 V and -40 C.
     - serious
     - Trim steps sized from the simulated corner spread (2.7 % in this tank,
       whose corners move by -3.3 % and +4.7 %), code 01 near 24.2 GHz.
     - Bench band prints its code, f0 and offset at every corner, row
       lock_band.
   * - 7
     - A resistor-referenced bias moves 2.6 times between the slow and fast
       corners, which breaks either the amplitude or the stress limit.
     - serious
     - A delta-Vbe/R reference with its own start-up circuit. Its current
       moves by about 10 % with process and little with supply.
     - Bench startup prints the reference current. Rows startup,
       output_amplitude and vce_peak, and bench bias_dc.
   * - 8
     - The CPU budget of 30 minutes on 8 cores failed once planted faults were
       counted.
     - serious
     - Faults aimed at single-run block benches, the lock range chains run
       side by side from the measured free-running frequency, and each
       bench's CPU time kept beside its run count.
     - The CPU table of the README (doc/cpu_table.csv, made by
       doc/cpu_table.py) and the time of .ci/run: 15.7 minutes on 8 cores
       and 114 CPU minutes on 2026-12-20, with no planted fault yet.
   * - 9
     - A 10 ns supply ramp can start a self-biased reference through the
       capacitance of its gate line, while a board ramp of 0.1 to 10 ms leaves
       it in its zero-current state.
     - serious
     - The gate line is decoupled to the supply, not to ground, a bleed holds
       the zero-current state, and the start-up circuit alone leaves it.
     - Bench bias_ramp (10 ms ramp from the zero-current state), row
       bias_slow_ramp at slow, 1.14 V, -40 and 85 C.
   * - 10
     - The wire joining the blocks on the tank is in neither a block's
       estimate nor an extraction, which moves the slow corner by about 4 %.
     - serious
     - The top level carries the wiring between blocks (15 fF per tank side)
       and the trim is sized with it. The assembled core is not drawn yet.
     - Row lock_band on schematic. Drawing and extracting the assembled core
       stand on the pending list.
   * - 11
     - Stress read over the final window misses the moment the input turns
       on, when the feed bypass still holds the collectors high.
     - serious
     - The stress bench starts each run free-running, turns the input on, and
       takes the highest Vce over the whole run. One more run turns the
       enhancement on with the input present.
     - Row vce_peak (bench stress).
   * - 12
     - The reference is a feedback loop, so it can oscillate slowly under
       windows too short to show it.
     - serious
     - The loop is shown stable by its return ratio with the real mirror and
       bypass loads, and by a supply step.
     - Bench bias_loop at every corner (row bias_phase_margin), bench
       bias_step (row bias_ring).
