.. ==============================================================================
.. datasheet.rst -- Riolt 24 GHz injection-locked tripler
.. ==============================================================================

Riolt 24 GHz Injection-Locked Frequency Tripler
===============================================

1. Function
-----------

Riolt multiplies an 8 GHz differential reference by three for the local
oscillator path of a point-to-point microwave backhaul transceiver. It is
built on IHP SG13G2 with npn13G2 transistors in the RF path and sg13_lv MOS
devices in the bias and the switches.

A class C push-push pair (riolt_pushpush) and an injection pair
(riolt_inject) share the reference. The push-push pair's second harmonic
reaches the injection pair's joined emitters (node B) through a transformer
resonated at 16 GHz, where it mixes with the fundamental into a larger
third-harmonic current. That current locks a cross-coupled oscillator
(riolt_osc) on a 24 GHz LC tank with a two-bit switched cmim trim
(riolt_trim). A common-emitter LC buffer (riolt_buffer) drives 150 ohm on
each side. The bias block (riolt_bias) holds a delta-Vbe/R reference with a
start-up circuit, the mirrors and replicas of every block, and the inverter
of the EN pin.

::

                 100 ohm
 INP/INN 8 GHz --term---+------------------------------+
                        |                              |
                +-------v--------+  node A      +------v---------+  I(3f)   +-----------------+        +------------------+
      EN ------>| riolt_pushpush |---L_D   L_S--| riolt_inject   |--------->| riolt_osc       |------->| riolt_buffer     |--> OUTP/OUTN
                | Q1/Q2, C_A     |     )(       | Q3/Q4, C_B     |  tank    | Q5/Q6 on L_T    |        | Q7/Q8, L_O,      |    24 GHz,
                | class C        |   16 GHz  node B               |          | riolt_trim      |<-TRIM  | series C + L_M   |    150 ohm
                +----------------+              +----------------+          +-----------------+        +------------------+    per side
                        ^                              ^                            ^                           ^
                +-------+------------------------------+----------------------------+---------------------------+--+
                |        riolt_bias: delta-Vbe/R reference, start-up, mirrors and replicas, EN inverter               |
                +-----------------------------------------------------------------------------------------------------+

With EN high the push-push pair runs and the lock range is enhanced. With EN
low only the injection pair's own third harmonic locks the oscillator, over a
much narrower range. EN and TRIM are static pins, held by the host's register
bank and buffered inside by transistor-level inverters. The IP holds no other
logic, so it has no logic testbench, no gate-level flow and no logic fault.

2. Ports
--------

The ports of the IP are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - ground
     - substrate and ground
   * - INP, INN
     - input
     - 8 GHz reference, 100 ohm differential on-chip termination, AC-coupled
       to both pairs
   * - OUTP, OUTN
     - output
     - 24 GHz, DC-blocked inside, each into 150 ohm AC-coupled
   * - EN
     - input, CMOS
     - 1 turns the push-push pair on (enhancement), 0 leaves the injection
       pair alone
   * - TRIM1, TRIM0
     - input, CMOS
     - band trim code, 00 the highest frequency, each step about -2 %

3. Operating conditions
-----------------------

The IP is specified over the conditions below. The corners in the second
table are those of the sign-off runs, and Section 4 names the corners of
each row.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Nominal
     - Max
   * - Supply VDD
     - 1.14 V
     - 1.2 V
     - 1.26 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Reference frequency (output / 3)
     - 7.90 GHz
     - 8.00 GHz
     - 8.10 GHz
   * - Reference power, available from 100 ohm differential
     - 0 dBm
     - 0 dBm
     - 0 dBm
   * - Output load per side, AC-coupled
     -
     - 150 ohm
     -

The simulation corners combine process, supply and temperature as follows.

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 12 36

   * - Corner
     - Process (MOS, HBT, res, cap)
     - VDD
     - Temperature
     - Role
   * - tt
     - typical
     - 1.2 V
     - 27 C
     - nominal
   * - slow
     - ss, wcs, wcs, wcs
     - 1.14 V
     - -40 C
     - low supply, cold, slow devices
   * - fast
     - ff, bcs, bcs, bcs
     - 1.26 V
     - 85 C
     - high supply, hot, fast devices

Every row of Section 4 is taken at 0 dBm. The lock range is also
characterized from -10 to +6 dBm in Section 5, but device stress and the
other rows were not run above 0 dBm, so a stronger reference is outside the
operating conditions. Rows that the specification asks at other supplies or
temperatures (start-up at 1.14 V, stress at 1.26 V, the bias rows at -40 and
85 C) are run there at each corner, as Section 4 states.

4. Electrical characteristics
-----------------------------

Every figure in this section comes from one run of ``signoff run
signoff/riolt.toml --release`` on commit 13bcda9 (2026-12-21), which ended
SIGNOFF PASS. The CI run of commit 840442d, on the same circuit, printed the
same figure for every row. The four HBT blocks are simulated on their extracted netlists
(Magic, capacitance only), while the bias block, the trim and the wiring
between blocks are on schematic transistors and estimates, so the sign-off
tool calls each row "met on the schematic". The Netlist column says which
parts each row's bench holds. Typical is the tt corner, and minimum and
maximum are taken over the corners and conditions that the row runs at.

.. list-table::
   :header-rows: 1
   :widths: 24 20 8 8 8 13 19

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Netlist
   * - Phase error, locked at 24.0 GHz (lock_typical)
     - code 01, peak to peak over the final 40 input periods
     -
     - 0.49 deg
     -
     - at most 10 deg
     - extracted HBT blocks
   * - Unlocked points of 23.7 to 24.3 GHz (lock_band)
     - 7 points, one code a corner
     - 0
     - 0
     - 0
     - 0
     - extracted HBT blocks
   * - Lock width, EN = 1 (lock_width)
     - code 01, tt only
     -
     - 7.42 %
     -
     - at least 7 %
     - extracted HBT blocks
   * - Lock width EN = 0 over EN = 1 (enhancement_ratio)
     - code 01, tt only (EN = 0 locks over 0.31 %)
     -
     - 0.042
     -
     - at most 0.667
     - extracted HBT blocks
   * - P(3f) - P(f) per side (fundamental_rejection)
     - worst over the band grid
     - 46.6 dB (slow)
     - 53.0 dB
     - 53.0 dB
     - at least 20 dB
     - extracted HBT blocks
   * - Output amplitude per side into 150 ohm (output_amplitude)
     - worst over the band grid
     - 266 mV (slow)
     - 312 mV
     - 406 mV (fast)
     - at least 250 mV
     - extracted HBT blocks
   * - Free-running output per side after a 10 ns supply ramp (startup)
     - slow, 1.14 V, -40 and 85 C, no input
     - 151 mV (85 C)
     -
     - 196 mV (-40 C)
     - at least 100 mV
     - extracted HBT blocks
   * - Lock time at 24.0 GHz (mismatch_lock_time)
     - tt, 10 mismatch samples with fixed seeds
     - 0.13 ns
     -
     - 1.50 ns
     - at most 10 ns
     - extracted HBT blocks
   * - Supply power, locked at 24.0 GHz (supply_power)
     - tt, 1.2 V, 27 C
     -
     - 10.7 mW
     -
     - at most 30 mW
     - extracted HBT blocks
   * - Highest Vce of any npn13G2 (vce_peak)
     - 1.26 V, -40 and 85 C, locked at 23.7, 24.0, 24.3 GHz, both EN
     - 1.400 V
     - 1.451 V
     - 1.456 V (fast, -40 C)
     - at most 1.5 V
     - extracted HBT blocks
   * - P(3f) - P(2f) per side (hrr2_mismatch, stretch)
     - tt, 10 mismatch samples
     - 43.3 dB
     -
     - 45.0 dB
     - at least 30 dB
     - extracted HBT blocks
   * - Reference after a 10 ms ramp (bias_slow_ramp)
     - every corner, -40 and 85 C
     - 35.1 uA (slow, -40 C)
     - 38.5 / 60.9 uA
     - 67.3 uA
     - at least 30 uA
     - schematic, bias alone
   * - Phase margin of the reference loop (bias_phase_margin)
     - every corner, -40 and 85 C
     - 91.4 deg
     - 91.4 deg
     - 91.4 deg
     - at least 60 deg
     - schematic, bias alone
   * - Model lock width at 0 dBm (model_lock_width, stretch)
     - tt, parameters fitted at tt
     -
     - 7.19 %
     -
     - goal: within 15 % of lock_width
     - model, fitted on extracted HBT blocks
   * - Transfer peak of the 16 GHz network (transformer_peak)
     - A to B, core at rest
     - 15.55 GHz (slow)
     - 16.00 GHz
     - 16.50 GHz (fast)
     - 15.2 to 16.8 GHz
     - extracted HBT blocks
   * - Transfer phase at 16 GHz against v(B) = -v(A) (transformer_phase)
     - core at rest
     - -13.6 deg (slow)
     - -3.0 deg
     - +7.9 deg (fast)
     - within 30 deg
     - extracted HBT blocks
   * - Distance of every mode from 8, 24 and 32 GHz (transformer_modes)
     - core at rest
     - 31.3 % (fast)
     - 33.3 %
     - 35.2 %
     - at least 10 %
     - extracted HBT blocks
   * - Driven phase of 2f at B against -2f at A (transformer_driven_phase)
     - both pairs at 0 dBm
     - -7.6 deg (slow)
     - -6.0 deg
     - -4.6 deg
     - within 30 deg
     - extracted HBT blocks
   * - Peak collector current of a unit (pairs_peak_current)
     - 0 dBm
     - 0.77 mA
     - 0.98 mA
     - 1.23 mA (slow)
     - at most 3 mA
     - extracted HBT blocks
   * - 3f injection current, EN = 1 over EN = 0 (pairs_enhancement)
     - 0 dBm
     - 6.42 (slow)
     - 9.46
     - 9.60
     - at least 1.6
     - extracted HBT blocks
   * - Highest base-collector forward bias (saturation)
     - slow only, locked over the band grid
     -
     - 0.434 V
     -
     - at most 0.5 V
     - extracted HBT blocks
   * - Q of the switched trim capacitance (trim_q)
     - 24 GHz
     - 43.3 (slow)
     - 49.7
     - 52.1
     - at least 30
     - schematic, trim alone
   * - Supply less the highest bias node (bias_headroom)
     - slow, -40 and 85 C
     - 0.188 V (-40 C)
     -
     - 0.232 V
     - at least 0.15 V
     - extracted HBT blocks
   * - Ring of the reference after a supply step (bias_ring)
     - every corner
     - 0 %
     - 0 %
     - 0 %
     - at most 1 %
     - schematic, bias alone

Rows up to model_lock_width are the specification's, and the rows below it
are the project's own, which cover the faults that the design review found
in the plan. The typical bias_slow_ramp figure is given at -40 and 85 C.

5. Lock range against input power
---------------------------------

The lock range grows steeply with the reference power, because the class C
push-push pair's second harmonic and the injection pair's third harmonic
both rise faster than the drive. The table below gives the lock width at
the typical corner, nominal code 01, from the Verilog-A model's sweep and
from the transistors at three powers, where an empty cell was not run. The
model's sweep is ``make
lockpower`` (doc/lockpower.py, which writes doc/lock_power.csv and
doc/lock_power_check.csv) with the model fitted at each corner, and the
transistor points are the lockrange bench at -6, 0 and +3 dBm on the
extracted HBT blocks (and at 0 dBm at slow and fast). The model was run on
the sources of commit f114a37, and the transistors on the same circuit,
whose design, layout and benches are unchanged since commit 60eb6e5.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Reference
     - EN = 1, model
     - EN = 1, transistors
     - EN = 0, model
     - EN = 0, transistors
   * - -10 dBm
     - no lock
     -
     - no lock
     -
   * - -6 dBm
     - no lock
     - 0.16 %
     - no lock
     - no lock
   * - -4 dBm
     - 0.78 %
     -
     - no lock
     -
   * - -2 dBm
     - 2.19 %
     -
     - no lock
     -
   * - 0 dBm
     - 7.19 %
     - 7.42 %
     - no lock
     - 0.31 %
   * - +2 dBm
     - 15.9 %
     -
     - 1.56 %
     -
   * - +3 dBm
     - 20.5 %
     - 24.5 %
     - 2.50 %
     - 2.67 %
   * - +4 dBm
     - 23.5 %
     -
     - 3.44 %
     -
   * - +6 dBm
     - 36.2 %
     -
     - 9.21 %
     -

A lock width is measured by bisection from the free-running frequency, with
a run called locked when the phase of the 3f tone moves by at most 10 degrees
peak to peak over the last 40 input periods of a 12 ns run. Below about
0.3 % the lock does not settle within that window from an arbitrary starting
phase, so such narrow ranges depend on the phase at which the reference
arrives: the model reads no lock at -6 dBm, and the transistors, whose
oscillator starts from noise, read 0.16 %. At 0 dBm the model is 3.1 % narrower than
the transistors with enhancement on, and at +3 dBm 16 % narrower. At 0 dBm
the model gives 17.0 % at slow and 2.81 % at fast, against 21.9 % and
2.35 % on the transistors (lockrange at those corners, same command). The
bisection searches 20 % either side of the centre, so a width near 40 %
(slow, +3 dBm and above) means that the edge lies beyond the search.

.. image:: lock_power.png
   :alt: Lock range against reference power, model and transistors at three corners

6. Trim codes and band coverage
-------------------------------

The trim switches cmim legs onto the tank, so code 00 runs highest and each
step lowers the frequency by about 2 %. The band bench free-runs every code,
takes the code nearest 24.0 GHz and locks over the seven points of the band
with it. The free-running frequencies and the codes used are listed below,
from the sign-off run of Section 4.

.. list-table::
   :header-rows: 1
   :widths: 22 11 11 11 11 12 22

   * - Corner
     - 00
     - 01
     - 10
     - 11
     - Code used
     - Offset from 24.0 GHz
   * - tt, 1.2 V, 27 C
     - 24.71 GHz
     - 24.20 GHz
     - 23.67 GHz
     - 23.23 GHz
     - 01
     - +0.84 %
   * - slow, 1.14 V, -40 C
     - 23.99 GHz
     - 23.46 GHz
     - 22.91 GHz
     - 22.44 GHz
     - 00
     - -0.02 %
   * - fast, 1.26 V, 85 C
     - 25.38 GHz
     - 24.94 GHz
     - 24.47 GHz
     - 24.06 GHz
     - 11
     - +0.24 %

Every point from 23.7 to 24.3 GHz locks at the three corners with the code
in the table. The largest phase error of the grid is 5.3 degrees peak to
peak, at fast and 23.7 GHz, because the code's free-running frequency lies
1.5 % above that point, and the margin there is thin. The lowest output of
the grid is 266 mV per side (slow, 23.7 GHz). The host chooses the code per
part, for example from a frequency count of the free-running output with
the reference off.

.. image:: trim_codes.png
   :alt: Free-running frequency of each trim code at three corners

7. Start-up and lock time
-------------------------

With the reference off and the supply ramped from 0 to 1.14 V in 10 ns,
the oscillator starts from the noise of its tank and swings 151 mV per side
at the output after 40 ns at slow and 85 C, and 196 mV at slow and -40 C
(row startup). The bias reference reads 36.7 uA at -40 C and 50.6 uA at
85 C in the same runs, so the start-up circuit has left its zero-current
state. After a 10 ms ramp the reference reaches 35.1 uA at worst (row
bias_slow_ramp, slow and -40 C), and its loop keeps 91.4 degrees of phase
margin at every corner and temperature.

Lock time is the time from the moment the reference is applied to the end
of the first input period after which the 3f phase stays within 5 degrees
of its final mean. The reference is applied 2 ns after the oscillator has
started from its operating point. Over ten mismatch samples at the typical
corner, locked at 24.0 GHz, the lock time lies between 0.13 and 1.50 ns
(row mismatch_lock_time). The output spectrum and the locked
transient below come from the lock24 run of the same sign-off run: the
third harmonic carries all but a negligible part of the output power, and
the 3f phase settles within a few input periods.

.. image:: spectrum_24g.png
   :alt: Output spectrum locked at 24.0 GHz

.. image:: locked_transient.png
   :alt: Locked output and its 3f phase error at 24.0 GHz

8. Mismatch
-----------

Ten mismatch samples with fixed seeds are run at the typical corner, locked
at 24.0 GHz with code 01 (bench locktime). Matched units are separate
instances, so each draws its own mismatch. Every sample locked. The lock
time lies between 0.13 and 1.50 ns against the limit of 10 ns, and the
second harmonic lies 43.3 to 45.0 dB under the third on each side, against
the stretch row's 30 dB. The 16 GHz tone on each output is common mode, and
the buffer's centre-tapped coils short it.

9. Device stress
----------------

The stress bench locks at 23.7, 24.0 and 24.3 GHz in both EN states, and
switches enhancement on with the reference present, at 1.26 V and at -40 and
85 C at every corner. The highest collector-emitter voltage over those runs
is listed below, with the highest base-collector forward bias that the same
runs printed. Every highest Vce falls in the injection pair (Q3/Q4), which
sits on the tank, and every highest forward bias in the buffer.

.. list-table::
   :header-rows: 1
   :widths: 30 14 20 18 18

   * - Corner at 1.26 V
     - Code
     - Highest Vce
     - Highest Vbc
     - Run of the highest Vce
   * - tt, -40 C
     - 10
     - 1.451 V
     - 0.451 V
     - EN = 1, 24.3 GHz
   * - tt, 85 C
     - 01
     - 1.420 V
     - 0.346 V
     - EN = 1, 24.0 GHz
   * - slow, -40 C
     - 00
     - 1.435 V
     - 0.343 V
     - EN = 1, 23.7 GHz
   * - slow, 85 C
     - 00
     - 1.400 V
     - 0.209 V
     - EN = 1, 24.3 GHz
   * - fast, -40 C
     - 11
     - 1.456 V
     - 0.546 V
     - EN = 1, 24.3 GHz
   * - fast, 85 C
     - 11
     - 1.428 V
     - 0.446 V
     - EN = 1, 23.7 GHz

The row vce_peak (at most 1.5 V) is met with 44 mV to spare. The
base-collector rule of the headroom budget (at most 0.5 V) is a row at the
slow corner, where it holds at 0.434 V over the band grid. At the stress
bench's fast corner and -40 C the buffer reaches 0.546 V, and at the
crossings of Section 12 it reaches up to 0.595 V. Those cases are printed
but are not rows, and they stand on the list of open items.

10. Layout of the core
----------------------

The four HBT blocks are drawn by one KLayout script, layout/riolt_core.py,
from the kit's fixed npn13G2 cell and its cmim, rppd and ptap1 PCells,
placed one at a time, with every device size read from the block's
schematic. Each pair's four units sit in one row, interleaved A B B A with a
dummy at each end, so that both sides of a pair share one centroid. The
collectors are strapped upwards and the bases downwards, each side on its
own Metal2 tracks, and the TP and TN straps run apart. The picture below is
written by the same script.

.. image:: riolt_core.png
   :alt: The four drawn blocks of the core

The blocks and their checks are listed below, from ``signoff run
signoff/riolt_core.toml`` on commit f114a37, which ended SIGNOFF PASS (DRC,
LVS and extraction by the sign-off tool, capacitance only). Each block also
has one row of its own on its extracted netlist, at the drawn core's three
corners (tt; ss at 1.14 V and -40 C; ff at 1.26 V and 85 C), and the two
planted layout faults (one unit strapped to the other side's collector, and
one swapped unit that only the centroid test sees) were caught.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 46

   * - Block
     - Area
     - DRC
     - LVS
     - Row on the extracted block (worst)
   * - riolt_pushpush
     - 8684 um2
     - clean
     - match
     - unit peak current at 0 dBm, at most 3 mA (1.69 mA, slow)
   * - riolt_inject
     - 6100 um2
     - clean
     - match
     - unit peak current at 0 dBm, at most 3 mA (0.51 mA, slow)
   * - riolt_osc
     - 10300 um2
     - clean
     - match
     - free-running tank swing per side, at least 50 mV (393 mV, slow)
   * - riolt_buffer
     - 35841 um2
     - clean
     - match
     - output per side into 150 ohm at 23.7 and 24.3 GHz, at least 250 mV
       (274 mV, slow)

Every row of Section 4 whose bench holds one of these blocks simulates its
extracted netlist. The coils and the transformer stay lumped models outside
the drawn core, because the extraction gives capacitance only. The bias
block, the trim and the wiring between the blocks are not drawn, so the top
level carries an estimate of 15 fF a tank side for that wiring. A project
test (tests/test_centroid.py) traces each unit's base in the built GDS and
checks that the two sides of every pair share one centroid, which neither
DRC nor LVS sees.

11. Behavioural model
---------------------

The Verilog-A model (model/riolt_ilft.va, compiled by OpenVAF with ``make
model``) is a parallel tank driven by the injection current, with the
oscillator pair as a nonlinear conductance. Its ports are INP, INN (the
reference, with the 100 ohm termination) and TP, TN (the tank). The buffer is
not modelled, so the model's output is the differential tank voltage. EN and
the trim code are instance parameters ``en`` and ``code``. The equations are
written below, with v the tank voltage and vin the reference at the pins.

.. code-block:: text

   (C_code + C_osc) dv/dt + G_tank v + i_L + i_pair(v) = i_inj(t)
   L di_L/dt = v
   i_pair(v) = g_lin v - I_sat tanh(g0 v / I_sat)
   i_inj = a1 vin + a3 vin^3 + a5 vin^5 + a7 vin^7 + a9 vin^9
           + vin (m2i x2 + m2q y2 + m4i x4 + m4q y4 + m6i x6 + m6q y6)
   dx_n/dt / w_mix = (vin^n - x_n) / Q_mix - y_n,   dy_n/dt / w_mix = x_n

Each x_n is a band-pass state of vin^n at the transformer's mode and y_n its
quadrature, so the mixed current turns and falls as 2f moves off the mode.
Every coefficient of i_inj has one set for EN = 1 and one for EN = 0.

The model bench (``python3 -m riolt model``, bench model in
signoff/riolt.toml) fits every parameter at the corner being run, on the
extracted HBT blocks:

- The coil and the step of each trim code come from an AC run of the whole
  core at rest across the tank, less the oscillator pair's own small-signal
  admittance.
- The pair's conductance comes from its describing function: riolt_osc
  with its coupling caps and its bias from riolt_bias, its tank nodes driven
  at 24 GHz from 10 to 300 mV per side through 0 ohm, the fundamental of the
  current taken by coherent DFT. The fit is a linear term plus a tanh, and
  the small-signal end agrees with an AC run within 0.9 % at the three
  corners. The imaginary part is kept as one capacitance, at the
  transistors' free-running amplitude.
- The tank's loss and capacitance are set where the transistors free-run,
  where the pair and the tank cancel, because the buffer and the trim load
  the tank more at full swing than at rest (Design failures, note 8.1).
- The injection current is the short-circuit current into the tank, held
  by a 0 V source, of the whole core driven at 7.6, 8.0 and 8.5 GHz from
  -10 to +6 dBm with the transformer and the push-push pair in place. The
  pair's own terms come from runs at 8 GHz with node B held at AC ground,
  and the band-pass section sits at the peak and Q of the transformer's
  transfer from node A to node B.

The fitted values at the three corners are listed in the next table, from
``make lockpower`` on the sources of commit f114a37. The model cards of the
three corners, generated by the same command, are model/riolt_ilft_tt.model,
model/riolt_ilft_slow.model and model/riolt_ilft_fast.model.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Parameter
     - tt
     - slow
     - fast
   * - Coil L (pH)
     - 507.3
     - 507.3
     - 508.0
   * - Tank capacitance, code 01, at rest (fF)
     - 47.2
     - 49.5
     - 44.6
   * - Tank loss at rest / at full swing (mS)
     - 1.64 / 1.84
     - 1.66 / 1.90
     - 1.61 / 1.78
   * - Pair g_lin, g0, I_sat (mS, mS, uA)
     - -0.64, 3.25, 329
     - -0.59, 2.75, 214
     - -0.69, 3.75, 456
   * - Pair capacitance C_osc (fF)
     - 38.9
     - 41.9
     - 35.3
   * - Transformer mode f_mix, Q_mix
     - 16.15 GHz, 2.85
     - 15.68 GHz, 2.95
     - 16.67 GHz, 2.78
   * - 3f current at 8 GHz, 0 dBm, EN = 1 / EN = 0 (uA)
     - 230 / 24.1
     - 349 / 52.7
     - 152 / 15.7
   * - EN = 1 mixed term against the own term at 8 GHz, 0 dBm
     - 2.96 at 175 deg
     - 3.10 at 173 deg
     - 2.89 at 177 deg
   * - Injection fit error, rms of own size, EN = 1 / EN = 0
     - 10.6 % / 1.5 %
     - 21.7 % / 3.7 %
     - 4.8 % / 2.3 %
   * - Free-running, transistors (GHz, mV differential on the tank)
     - 24.20, 335
     - 23.46, 192
     - 24.94, 517
   * - Free-running, model
     - 24.15, 336
     - 23.42, 194
     - 24.88, 518
   * - Lock width at 0 dBm, EN = 1, model
     - 7.19 %
     - 17.0 %
     - 2.81 %
   * - Lock width at 0 dBm, EN = 1, transistors
     - 7.42 %
     - 21.9 %
     - 2.35 %

The linear term g_lin came out negative at every corner. The pair's
negative conductance falls more slowly with amplitude than a tanh alone
gives, because the emitter resistor lets the pair's mean current rise with
the swing, and the fit holds the describing function within 0.3 % rms from
20 to 600 mV. The model is valid over that range of tank amplitude, and its
injection current over -10 to +6 dBm at 7.6 to 8.5 GHz, where it was fitted.

The goal model_agreement asks the model's lock width at 0 dBm, fitted at
the typical corner, to lie within 15 % of the transistors'. In the sign-off
run of Section 4 the model gave 7.19 % against the transistors'
7.42 %, which is 3.1 % apart.

The planted fault reversed_winding winds L_S the other way. In a patched
copy the xfmr_ac bench read a transfer phase of 177 degrees, against the
30 degrees that row transformer_phase allows, and the model bench's EN = 1
mixed term moved from 2.96 times the own term at 175 degrees to 1.00 times
at -30 degrees (both at tt, ``signoff sim`` on the sources of commit
f114a37). The sum at 8 GHz and 0 dBm stayed near 227 uA,
because the pair's own emitter current also feeds node B, but its turn with
frequency changed, and the model's lock width fell from 7.19 % to 4.85 %.

12. Not met and not built
-------------------------

The sign-off run of Section 4 met every row of the specification, the goal
model_agreement and both planted circuit faults, and ended SIGNOFF PASS with
``--release``. The drawn core's configuration, signoff/riolt_core.toml,
passed as well. The items below are not met or not built. Each stands on the
project's list of open items (signoff/pending), which CI prints, except
where the text says that it is only a note.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Item
     - What is missing, with its best figure
     - Open item
   * - Assembled core
     - The bias block, the trim and the wiring between the blocks are not
       drawn. The top level carries 15 fF a tank side as an estimate of that
       wiring, and bias and trim are simulated on schematic transistors.
     - assembled_core
   * - Trim range at slow, 1.14 V, 85 C
     - Code 00, the top of the range, free-runs at 23.73 GHz, so the points
       from 24.1 to 24.3 GHz do not lock and the output falls to 112 mV at an
       unlocked point (band, make crossings, extracted blocks).
     - crossing_slow_hot
   * - Buffer forward bias when cold
     - At 1.14 V and -40 C the buffer's base-collector junction reaches
       0.517 V at typical and 0.595 V at fast process, over the 0.5 V of the
       headroom rule (band, make crossings). The row at the slow corner
       holds at 0.434 V.
     - crossing_saturation
   * - Model with enhancement off at 0 dBm
     - The model does not settle into lock within the bench's window at
       EN = 0 and 0 dBm, where the transistors lock over 0.31 %. Above
       +2 dBm the two agree within 7 % at +3 dBm.
     - note only
   * - Model of the buffer
     - The model's output is the tank voltage. The buffer's gain and its
       output harmonics are not modelled.
     - note only
   * - Reference above 0 dBm
     - Device stress and the output rows were not run above 0 dBm. The lock
       range was, in Section 5.
     - note only
   * - Model at slow and fast
     - The goal holds the model to the transistors at typical only. At
       slow the model's lock width at 0 dBm is 22 % narrower (17.0 % against
       21.9 %) and at fast 20 % wider (2.81 % against 2.35 %), where its
       injection fit leaves 22 % and 5 % rms error.
     - note only
