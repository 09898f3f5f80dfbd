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
then run as the shortest simulation that shows it. Once the first circuit
worked at three corners, the layout, fault and model sections of the plan were
reviewed again against the built netlists, which gave findings 13 to 16.
With the four HBT blocks drawn, their layout was read against Magic's RC
extraction, which gave finding 17. The third round of the design review of
the architecture ran the drawn blocks where the sign-off does not look and
read the revised plan by hand. Its findings 13, 14 and 16 to 20 are findings
18 to 24 here, in that order. The table below keeps every finding with its failing case, its severity, the fix
and the bench or row that covers it. Every bench named here runs in
``signoff run signoff/riolt.toml`` or ``signoff run signoff/riolt_core.toml``
unless the table says otherwise.

2. Findings
-----------

The first eight findings come from the review before design, findings 9 to 12
from the second review, findings 13 to 16 from the review before drawing,
finding 17 from the drawn blocks and findings 18 to 24 from the third round
on the drawn blocks.
Section 3 lists the repairs that were made at the same time.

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
   * - 13
     - Block benches biased the pairs, the oscillator and the buffer from
       ideal sources that copied design values (8 uA and 25 uA where
       riolt_bias gives 4 uA and 10 uA, 160 uA where it gives 200 uA). With
       the design's own bias the transformer rows missed: peak 15.12 GHz and
       phase -43.3 degrees at slow, phase +31.8 degrees at fast.
     - serious
     - Every block bench takes its bias from riolt_bias at the corner being
       run and includes every block that it instantiates. The 16 GHz network
       was retuned with a 40 fF and 300 ohm damping branch on A and on B,
       which lowers its resting Q and offsets part of the cmim spread, and
       C_A and C_B were re-centred on the extracted blocks.
     - Benches xfmr_ac and pairs_driven at every corner, rows
       transformer_peak, transformer_phase, transformer_modes and the new row
       transformer_driven_phase (2f at B against the inverse of A, both pairs
       driven at 0 dBm).
   * - 14
     - The buffer's feed bypass was one cmim of 81.6 um a side, over the
       5625 um2 that rule MIM.g allows one device, so the drawn buffer could
       not pass DRC.
     - serious
     - Two cmim of 57.68 um a side. A unit test holds every cmim of the
       design within 75 um a side.
     - DRC of riolt_buffer in signoff/riolt_core.toml, test
       test_every_cmim_fits_one_device.
   * - 15
     - A coupling-cap slip in riolt_osc's schematic no longer reaches any
       bench once the block is drawn, and in the circuit it stops oscillation,
       which is a crash and not a catch. A unit swapped in an interleave
       passes DRC and LVS and moves no row.
     - serious
     - Circuit faults go into parts that stay schematic: a start-up slip in
       riolt_bias, and the reversed transformer winding, which comes with the
       model. The layout fault is a unit strapped to the other side's
       collector, and a project test traces each unit's base in the GDS and
       checks that the two sides of each pair share one centroid.
     - Faults bias_startup_gate (row bias_slow_ramp), unit_wrong_collector
       (LVS), swapped_unit (centroid test) and reversed_winding (row
       transformer_phase, 177 degrees against the 30 allowed, in a run of
       xfmr_ac at tt on a patched copy). In the same copy the model bench's
       EN = 1 mixed term moved from 2.96 times the own at 175 degrees to
       1.00 times at -30 degrees, and the model's lock width from 7.19 % to
       4.85 %.
   * - 16
     - A model whose injection current is fitted at 8 GHz alone cannot follow
       the lock edges, where the 16 GHz network turns and cuts the mixed term.
     - serious
     - The model splits the injection into the pair's own term, measured
       with node B held at AC ground, and a mixed term filtered by a
       second-order section at the transformer's fitted peak and Q, fitted
       at 7.6, 8.0 and 8.5 GHz. The pair's conductance is a linear term
       plus a tanh, with its susceptance kept as a capacitance.
     - Bench model and the goal model_agreement (7.19 % against 7.42 % at
       tt, 3.1 % apart); lock range at -6, 0 and +3 dBm on transistors
       against the model's sweep (make lockpower, doc/lock_power_check.csv).

   * - 17
     - The acceptance rows simulate a capacitance-only extraction, while the
       first drawn blocks carried wire resistance where it mattered. Each
       block's lower ground reached VSS only through the dummies' straps and
       single cuts (about 20 ohm, 14 ohm in the buffer), and the emitter
       wiring added 4 to 21 ohm to the 10 and 20 ohm degeneration, unequal
       on the two sides. On Magic's RC extraction the buffer gave 160.6 mV
       per side at slow against 273.6 mV on capacitance, and the push-push
       pair's 2f current fell from 2309 to 1102 uA. A and B lines differed by
       up to 27 um, and matched passives sat up to 80 um off their pair's
       axis.
     - serious
     - Each block is drawn over a Metal4 ground plane into which every
       ground point is stacked through cut arrays, never through a dummy.
       Every emitter, degeneration and ground path stays under 1 ohm and
       5 % of its resistor, with one emitter resistor a unit in the
       push-push pair and one resistor and bypass cap a unit in the buffer.
       Both sides of each pair are mirror images with lines of equal length,
       and the oscillator's tank nodes run on TopMetal1 strips that carry
       their caps.
     - The block rows of signoff/riolt_core.toml run on RC extraction.
       make rccheck (doc/rc_check.csv) compares the whole core at tt and at
       slow and 85 C, and each block's bench at slow, on C and RC. The
       centroid test holds each pair's matched resistors and caps mirrored
       about its axis within 1 um, and the fault moved_resistor shows that
       it sees one moved by 1.5 um.

   * - 18
     - The band held no margin. At slow process, 1.14 V and 85 C code 00
       free-ran at 23.73 GHz and 3 of 7 points did not lock. At fast the
       band lost 2 points at -0.5 dBm and all 7 at -3 dBm, 4 of 10 band-edge
       runs in 5 mismatch samples failed, and 10 fF more a tank side left 2
       points unlocked. The lock width at 0 dBm was 2.35 % at fast, 7.42 %
       at typical and 21.9 % at slow.
     - serious
     - The band rows run at -40 and 85 C at every corner, and the band
       bench locks its two edges again at -3 dBm with the same code. The
       injection pair is driven fully and its current set by an emitter
       resistor, the oscillator's current is held by a servo, the trim
       steps are about 3 % and L_T is re-centred (doc/failures.rst,
       section 10).
     - Rows lock_band and band_edges_low_power (bench band) at every corner
       and both temperature ends, met in CI with the first code tried. Mismatch
       at the band edges is a target of make crossings
       (crossings/riolt_edges_mismatch.toml, doc/crossings.csv).
   * - 19
     - The oscillator's strength and the injection moved apart over the
       corners: free-running output 136 to 168 mV at slow against 484 to
       531 mV at fast, and the injection of class C pairs through a 29 fF
       divider grew with about the fifth power of the reference (0.16 % at
       -6 dBm, 24.5 % at +3 dBm at typical).
     - serious
     - The oscillator's and buffer's replicas take a flat current, and a
       servo holds the oscillator's average current at a ratio of it. Each
       pair's driven current is set from a PTAT rest current by an emitter
       resistor bypassed at 8 and 16 GHz (150 ohm under the push-push pair,
       100 ohm at the cold end of L_S), so the injection pair's current
       moves from 0.68 to 0.90 to 1.23 mA and the push-push pair's from 0.90
       to 1.11 to 1.41 mA over -3, 0 and +3 dBm at typical.
     - Bench pairs_driven at every corner prints each pair's current and
       injection at -3, 0 and +3 dBm. make lockpower gives the lock width at
       -3, 0 and +3 dBm at every corner (doc/lock_power.csv).
   * - 20
     - The output row and the stress rule contradict under a PTAT current:
       250 mV needs about 0.18 V of collector swing at slow and -40 C, and
       1.4 V of Vce allows about 0.24 V at fast and 85 C, a spread of
       1.34 : 1 against the reference's 1.92 : 1.
     - serious
     - The oscillator's current is flat and servo-held. The buffer takes
       400 uA of its replica from the flat line and 1000 uA from the PTAT
       line and drives a collector load of about 42 ohm, so it needs less
       swing for the same output (doc/failures.rst, 10.16). What remains of
       the spread comes from process (2.3 to 2.5 : 1 in the free-running
       output), so the spread stands open, while the rows hold.
     - Rows output_amplitude (284.5 mV at worst), saturation (0.479 V) and
       vce_peak (1.435 V) at every corner and both temperature ends. Rows
       osc_swing and buffer_output of signoff/riolt_core.toml at -40 and
       85 C. The spread and the 1.4 V budget stand on the pending list.
   * - 21
     - A mirror sets only a pair's rest current. A driven exponential pair's
       third harmonic rises about 460 times from -3 to +3 dBm, and its
       second harmonic falls about 40 times from -40 to 85 C at 0 dBm.
     - serious
     - Servo loops that held each pair's driven current were built and
       dropped, because at rest they hold the pairs at their driven current,
       which loaded node B and surged at the reference's arrival
       (doc/failures.rst, 10.3). Both pairs' driven currents are set by a
       bypassed emitter resistor from the replica's rest current
       (10.13, 10.15).
     - Bench pairs_driven at every corner.
   * - 22
     - A half-width of 3.6 % at 0 dBm falls to about 2.3 % at -3 dBm under
       the growth first allowed, below the 2.6 % that a code 1.35 % from
       24.0 GHz needs at the far edge.
     - serious
     - The band edges lock at -3 dBm with the band's code. Both pairs'
       driven currents are set by bypassed emitter resistors, and the lock
       width at -3 dBm is 7.05 % at typical, 8.76 % at slow and 5.63 % at
       fast, with a growth of 1.57 to 1.72 times to 0 dBm.
     - Row band_edges_low_power (bench band), met at every corner and
       temperature end. The lock width at -3 dBm and its growth are make
       lockpower's (doc/lock_power.csv) and stand on the pending list.
   * - 23
     - The band at both temperature ends of three corners with four
       free-running runs a point, edge rows and mismatch in CI came to 148 to
       179 CPU minutes, over the 150 budget.
     - serious
     - One free-running run steps TRIM through the codes in band and stress,
       the trim settles within a nanosecond of a step, and mismatch at the
       band edges and the crossings are make targets.
     - The CPU table of the README.
   * - 24
     - Saturation at 1.14 V and -40 C at typical and fast process (0.517 and
       0.595 V in the buffer) was not a corner of CI.
     - serious
     - Row saturation holds at every corner and both temperature ends, read
       from the band runs.
     - Row saturation (bench band), met with 0.479 V at worst (fast,
       -40 C, an oscillator unit while lock is acquired).
   * - 25
     - On schematic transistors no mismatch sample locked at 24.0 GHz at
       typical, because the drawn blocks' schematics held none of their
       wiring.
     - serious
     - Schematic runs splice in each drawn block's extracted wire loads.
     - Rows schematic_lock_time and schematic_lock_time_slow.
   * - 26
     - The datasheet allowed a trim code kept across temperature, and
       power-up with the reference present, each missing a row.
     - serious
     - Section 6 asks for a new count, and Section 3 applies the reference
       after the bias settles.
     - Datasheet text only.

3. Repairs made with the review before drawing
----------------------------------------------

The table below lists the other repairs of the same round, each with the run
or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Case
     - Repair
     - Covered by
   * - Base-collector forward bias had no row. The stress bench printed
       0.527 V in the buffer at fast, 1.26 V and -40 C.
     - Row saturation: at most 0.5 V in every npn13G2 at the slow corner
       (1.14 V, -40 C), read by the band bench from runs it already made.
       The stress bench still prints its own figure.
     - Row saturation (bench band), and the band bench at the crossings
       (doc/crossings.csv).
   * - The tank noise source was sized from an estimated 600 ohm loss.
     - Sized from a .noise run of the core at rest at slow, 1.14 V and 85 C,
       which also shows that the rppd devices make noise.
     - Bench tank_noise, run with --schematic, and row startup.
   * - The 16 GHz tone on each output is common mode, so P(3f) - P(2f) per
       side missed the stretch row's 30 dB.
     - L_O and L_M are each a centre-tapped coil whose halves couple by an
       estimated k = 0.5, which moves the buffer's common-mode resonance from
       18 to 31 GHz.
     - Stretch row hrr2_mismatch (bench locktime, ten samples).
   * - The corners had not been crossed.
     - Each block's shortest bench and the band bench ran at ten crossings
       of supply, temperature and process, and passives against transistors.
       The trim range at slow and 85 C and the buffer's forward bias when
       cold missed there, and stand on the pending list.
     - make crossings, doc/crossings.csv.
