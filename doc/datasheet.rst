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

A push-push pair (riolt_pushpush) and an injection pair
(riolt_inject) share the reference. The push-push pair's second harmonic
reaches the injection pair's joined emitters (node B) through a transformer
resonated at 16 GHz, where it mixes with the fundamental into a larger
third-harmonic current. That current locks a cross-coupled oscillator
(riolt_osc) on a 24 GHz LC tank with a two-bit switched cmim trim
(riolt_trim). A common-emitter LC buffer (riolt_buffer) drives 150 ohm on
each side. The bias block (riolt_bias) holds a delta-Vbe/R reference with a
start-up circuit, a temperature-flat current (a Vbe/R current added to a
copy of the delta-Vbe current), the replicas that bias the pairs and the
buffer, a servo that holds the oscillator's average current at a ratio of
the flat current, and the inverter of the EN pin. Each pair's driven
average current is set from its replica's rest current by an emitter
resistor bypassed at 8 and 16 GHz: 150 ohm under the push-push pair's joined
unit resistors, and 100 ohm at the cold end of L_S for the injection pair.

::

                 100 ohm
 INP/INN 8 GHz --term---+------------------------------+
                        |                              |
                +-------v--------+  node A      +------v---------+  I(3f)   +-----------------+        +------------------+
      EN ------>| riolt_pushpush |---L_D   L_S--| riolt_inject   |--------->| riolt_osc       |------->| riolt_buffer     |--> OUTP/OUTN
                | Q1/Q2, C_A     |     )(       | Q3/Q4, C_B     |  tank    | Q5/Q6 on L_T    |        | Q7/Q8, L_O,      |    24 GHz,
                | R_E 150 ohm    |   16 GHz  node B               |          | riolt_trim      |<-TRIM  | series C + L_M   |    150 ohm
                +----------------+              +----------------+          +-----------------+        +------------------+    per side
                        ^                              ^                            ^                           ^
                +-------+------------------------------+----------------------------+---------------------------+--+
                |  riolt_bias: delta-Vbe/R reference, flat current, oscillator servo, start-up, replicas, EN inverter |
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
     - band trim code, 00 the highest frequency, each step about -3 %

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
operating conditions. Device stress is specified with the reference applied
after the supply and the bias have settled, as in the stress bench. With the
reference already present while the supply ramps up in 10 ns, the injection
pair's collector-emitter voltage rises above 1.5 V at 1.26 V and -40 C, so
that sequence is outside the operating conditions. Rows that the
specification asks at other supplies or temperatures (start-up at 1.14 V,
stress at 1.26 V, the bias rows at -40 and 85 C) are run there at each
corner, as Section 4 states.

4. Electrical characteristics
-----------------------------

Every figure in this section comes from the CI run of commit ac6fefb
(``.ci/run`` on a clean clone with an empty HOME, 2026-12-21), in which
``signoff run signoff/riolt.toml`` ended SIGNOFF PASS, goal model_agreement
included, except the two rows on schematic transistors, which come from
``signoff sim signoff/riolt_schematic.toml sample_lock`` on commit b0a434f.
The aims that the design holds beyond the limits and misses are on
the list of open items (Section 12). The
four HBT blocks are simulated on their extracted netlists (Magic,
capacitance only, marked C), while the bias block, the trim and the wiring
between blocks are on schematic transistors and estimates, so the sign-off
tool calls each row "met on the schematic". Section 10 gives the drawn
blocks' own rows on RC extraction. The Netlist column says which parts each
row's bench holds. Typical is the tt corner (two figures are at -40 and
85 C where the row runs at both ends), and minimum and maximum are taken
over the corners and conditions that the row runs at.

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
     - 1.20 deg
     - 
     - at most 10 deg
     - extracted HBT blocks (C)
   * - Unlocked points of 23.7 to 24.3 GHz (lock_band)
     - 7 points at 0 dBm, one code a corner and temperature end
     - 0
     - 0 / 0
     - 0
     - 0
     - extracted HBT blocks (C)
   * - Unlocked band edges at -3 dBm (band_edges_low_power)
     - 23.7 and 24.3 GHz with the band's code, -40 and 85 C
     - 0
     - 0 / 0
     - 0
     - 0
     - extracted HBT blocks (C)
   * - Lock width, EN = 1 (lock_width)
     - code 01, tt only
     - 
     - 11.4 %
     - 
     - at least 7 %
     - extracted HBT blocks (C)
   * - Lock width EN = 0 over EN = 1 (enhancement_ratio)
     - code 01, tt only
     - 
     - 0.219
     - 
     - at most 0.667
     - extracted HBT blocks (C)
   * - P(3f) - P(f) per side (fundamental_rejection)
     - worst over the band grid, -40 and 85 C
     - 43.7 dB (slow, -40 C)
     - 45.0 / 47.4 dB
     - 49.8 dB (fast, 85 C)
     - at least 20 dB
     - extracted HBT blocks (C)
   * - Output amplitude per side into 150 ohm (output_amplitude)
     - worst over the band grid, -40 and 85 C
     - 284.5 mV (slow, -40 C)
     - 358.6 / 363.2 mV
     - 480.9 mV (fast, 85 C)
     - at least 250 mV
     - extracted HBT blocks (C)
   * - Free-running output per side after a 10 ns supply ramp (startup)
     - slow, 1.14 V, -40 and 85 C, no input
     - 159.8 mV (slow, 85 C, 1.14 V)
     - 
     - 326.8 mV (slow, -40 C, 1.14 V)
     - at least 100 mV
     - extracted HBT blocks (C)
   * - Lock time at 24.0 GHz (mismatch_lock_time)
     - tt, 10 mismatch samples with fixed seeds, code 01
     - 0.500 ns (tt sample 5)
     - 
     - 1.50 ns (tt sample 1)
     - at most 10 ns
     - extracted HBT blocks (C)
   * - Lock time at 24.0 GHz (schematic_lock_time, project row)
     - tt, 10 mismatch samples with fixed seeds, each on its own code
     - 0.625 ns (tt sample 8)
     - 
     - 1.50 ns (tt sample 7)
     - at most 10 ns
     - schematic, with the drawn blocks' wire loads
   * - Lock time at 24.0 GHz (schematic_lock_time_slow, project row)
     - slow, 1.14 V, -40 and 85 C, 10 samples each, each on its own code
     - 0.250 ns (slow, 85 C, sample 6)
     - 
     - 1.625 ns (slow, -40 C, samples 4, 8 and 9)
     - at most 10 ns
     - schematic, with the drawn blocks' wire loads
   * - Supply power, locked at 24.0 GHz (supply_power)
     - tt, 1.2 V, 27 C
     - 
     - 14.8 mW
     - 
     - at most 30 mW
     - extracted HBT blocks (C)
   * - Highest Vce of any npn13G2 (vce_peak)
     - 1.26 V, -40 and 85 C, locked at 23.7, 24.0, 24.3 GHz, both EN
     - 1.344 V (slow, 85 C, 1.26 V)
     - 1.398 / 1.351 V
     - 1.435 V (fast, -40 C, 1.26 V)
     - at most 1.5 V
     - extracted HBT blocks (C)
   * - P(3f) - P(2f) per side (hrr2_mismatch, stretch)
     - tt, 10 mismatch samples
     - 39.3 dB (tt sample 4)
     - 
     - 45.3 dB (tt sample 5)
     - at least 30 dB
     - extracted HBT blocks (C)
   * - Reference after a 10 ms ramp (bias_slow_ramp)
     - every corner, -40 and 85 C
     - 35.1 uA (slow, -40 C)
     - 38.4 / 60.8 uA
     - 67.2 uA (fast, 85 C)
     - at least 30 uA
     - schematic, bias alone
   * - Phase margin of the reference loop (bias_phase_margin)
     - every corner, -40 and 85 C
     - 91.2 deg
     - 91.2 / 91.3 deg
     - 91.3 deg (fast, 85 C)
     - at least 60 deg
     - schematic, bias alone
   * - Model lock width at 0 dBm (model_lock_width, stretch)
     - tt, parameters fitted at tt
     - 
     - 12.7 %
     - 
     - goal: within 15 % of lock_width, 11.0 % apart
     - model fitted on extracted HBT blocks (C)
   * - Transfer peak of the 16 GHz network (transformer_peak)
     - A to B, core at rest
     - 15.47 GHz (slow)
     - 15.95 GHz
     - 16.49 GHz (fast)
     - 15.2 to 16.8 GHz
     - extracted HBT blocks (C)
   * - Transfer phase at 16 GHz against v(B) = -v(A) (transformer_phase)
     - core at rest
     - -12.7 deg (slow)
     - -7.12 deg
     - -1.96 deg (fast)
     - within 30 deg
     - extracted HBT blocks (C)
   * - Distance of every mode from 8, 24 and 32 GHz (transformer_modes)
     - core at rest
     - 31.1 % (slow)
     - 32.2 %
     - 32.2 %
     - at least 10 %
     - extracted HBT blocks (C)
   * - Driven phase of 2f at B against -2f at A (transformer_driven_phase)
     - both pairs at 0 dBm
     - -5.42 deg (fast)
     - -5.30 deg
     - -4.98 deg (slow)
     - within 30 deg
     - extracted HBT blocks (C)
   * - Peak collector current of a unit (pairs_peak_current)
     - 0 dBm
     - 1.04 mA (slow)
     - 1.16 mA
     - 1.29 mA (fast)
     - at most 3 mA
     - extracted HBT blocks (C)
   * - 3f injection current, EN = 1 over EN = 0 (pairs_enhancement)
     - 0 dBm
     - 3.46 (fast)
     - 3.65
     - 3.83 (slow)
     - at least 1.6
     - extracted HBT blocks (C)
   * - Highest base-collector forward bias (saturation)
     - band runs of one code, every corner, -40 and 85 C
     - 0.364 V (fast, 85 C)
     - 0.449 / 0.371 V
     - 0.479 V (fast, -40 C)
     - at most 0.5 V
     - extracted HBT blocks (C)
   * - Q of the switched trim capacitance (trim_q)
     - 24 GHz
     - 43.5 (slow)
     - 50.0
     - 52.1 (fast)
     - at least 30
     - schematic, trim alone
   * - Supply less the highest bias node (bias_headroom)
     - slow, -40 and 85 C
     - 0.161 V (slow, -40 C)
     - 
     - 0.206 V (slow, 85 C)
     - at least 0.15 V
     - extracted HBT blocks (C)
   * - Phase margin of the flat current loop (bias_flat_phase_margin)
     - every corner, -40 and 85 C
     - 85.4 deg (fast, 85 C)
     - 88.7 / 87.6 deg
     - 90.9 deg (slow, -40 C)
     - at least 60 deg
     - schematic, bias alone
   * - Flat generator's Vbe/R current after a 10 ms ramp (bias_flat_ramp)
     - every corner, -40 and 85 C
     - 26.1 uA (slow, 85 C)
     - 32.2 / 28.5 uA
     - 35.7 uA (fast, -40 C)
     - at least 20 uA
     - schematic, bias alone
   * - Phase margin of the oscillator's current servo (servo_phase_margin)
     - every corner, -40 and 85 C, at rest
     - 68.0 deg (fast, -40 C)
     - 71.6 / 91.3 deg
     - 97.6 deg (slow, 85 C)
     - at least 60 deg
     - extracted HBT blocks (C)
   * - Servo error after a 10 ms ramp (servo_slow_ramp)
     - every corner, -40 and 85 C
     - 3.57 % (slow, -40 C)
     - 4.31 / 4.53 %
     - 5.12 % (fast, 85 C)
     - at most 10 %
     - extracted HBT blocks (C)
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

Both pairs' driven average currents are set by bypassed emitter resistors
from their replicas' rest currents, so the injection no longer rises with a
high power of the drive. It still grows about 1.56 times from -3 to 0 dBm,
because the pairs switch only partly at -3 dBm, and the lock width grows
1.57 to 1.72 times (Section 12). The table below gives the lock width at the
nominal code 01 from the transistors' lockrange bench at -3, 0 and +3 dBm
at 27 C and from the Verilog-A model fitted at the same corner, both from
``make lockpower`` (doc/lockpower.py, which writes doc/lock_power.csv and
doc/lock_power_check.csv), the transistors on the sources of commit 5c1a4c1
and the model's sweep on commit dc9a3f1, on the same circuit and the
extracted HBT blocks (C).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner, reference
     - EN = 1, model
     - EN = 1, transistors
     - EN = 0, model
     - EN = 0, transistors
   * - tt, -3 dBm
     - 12.33 %
     - 7.05 %
     - 2.81 %
     - 1.72 %
   * - tt, +0 dBm
     - 12.67 %
     - 11.41 %
     - 2.35 %
     - 2.50 %
   * - tt, +3 dBm
     - 33.59 %
     - 17.33 %
     - 3.12 %
     - 4.08 %
   * - slow, -3 dBm
     - 13.87 %
     - 8.76 %
     - 2.81 %
     - 1.72 %
   * - slow, +0 dBm
     - 15.91 %
     - 13.75 %
     - 3.12 %
     - 2.82 %
   * - slow, +3 dBm
     - 14.85 %
     - 20.73 %
     - 2.19 %
     - 5.01 %
   * - fast, -3 dBm
     - 10.46 %
     - 5.63 %
     - 2.19 %
     - 1.41 %
   * - fast, +0 dBm
     - 10.16 %
     - 9.69 %
     - 1.88 %
     - 2.50 %
   * - fast, +3 dBm
     - 39.69 %
     - 14.83 %
     - 6.36 %
     - 3.76 %

At 0 dBm, where the model is fitted and judged, it lies 11.0 % wide of the
transistors at typical, 15.7 % at slow and 4.9 % at fast. Away from 0 dBm
its injection polynomial does not follow the pairs: at -3 dBm it gives 1.6
to 1.9 times the transistors' width and at +3 dBm from 0.7 to 2.7 times, so
the model's sweep is not a guide to the lock range away from 0 dBm.

A lock width is measured by bisection from the free-running frequency, with
a run called locked when the phase of the 3f tone moves by at most 10 degrees
peak to peak over the last 40 input periods of a 12 ns run. The bisection
searches 20 % either side of the centre, so a width near 40 % means that the
edge lies beyond the search.

.. image:: lock_power.png
   :alt: Lock range against reference power, model and transistors at three corners

6. Trim codes and band coverage
-------------------------------

The trim switches cmim legs onto the tank, so code 00 runs highest and each
step lowers the frequency by about 2.5 to 3 %. The band bench takes every
code's free-running frequency from one run that steps TRIM through 00, 01,
11 and 10, takes the code nearest 24.0 GHz, locks the seven points of the
band with it at 0 dBm and the two band edges again at -3 dBm, at -40 and
85 C at each corner's process and supply. The free-running frequencies and
the codes used are listed below, from the CI run of Section 4.

.. list-table::
   :header-rows: 1
   :widths: 18 9 9 9 9 9 13 11 13

   * - Corner
     - 00
     - 01
     - 10
     - 11
     - Code used
     - Offset from 24.0 GHz
     - Unlocked at 0 dBm
     - Edges unlocked at -3 dBm
   * - tt, 1.2 V, -40 C
     - 25.24 GHz
     - 24.56 GHz
     - 23.84 GHz
     - 23.25 GHz
     - 10
     - -0.65 %
     - 0
     - 0
   * - tt, 1.2 V, 85 C
     - 24.91 GHz
     - 24.22 GHz
     - 23.56 GHz
     - 22.96 GHz
     - 01
     - +0.89 %
     - 0
     - 0
   * - slow, 1.14 V, -40 C
     - 24.47 GHz
     - 23.72 GHz
     - 23.02 GHz
     - 22.39 GHz
     - 01
     - -1.15 %
     - 0
     - 0
   * - slow, 1.14 V, 85 C
     - 24.18 GHz
     - 23.43 GHz
     - 22.73 GHz
     - 22.10 GHz
     - 00
     - +0.75 %
     - 0
     - 0
   * - fast, 1.26 V, -40 C
     - 26.13 GHz
     - 25.40 GHz
     - 24.77 GHz
     - 24.11 GHz
     - 11
     - +0.45 %
     - 0
     - 0
   * - fast, 1.26 V, 85 C
     - 25.72 GHz
     - 25.09 GHz
     - 24.45 GHz
     - 23.88 GHz
     - 11
     - -0.49 %
     - 0
     - 0

Every point from 23.7 to 24.3 GHz locks with the code in the table at every
corner and temperature end, and both band edges lock at -3 dBm, each with
the first code tried. The lowest output of a locked grid is 284.5 mV per
side (slow, -40 C). The host chooses the code per part, for example from a
frequency count of the free-running output with the reference off. The band
rows hold with the code counted at the temperature of use, so the host
counts again after the temperature has moved. A code counted at 85 C and
kept as the part cools to -40 C misses the 250 mV output row at the slow
corner.

.. image:: trim_codes.png
   :alt: Free-running frequency of each trim code at three corners and both temperature ends

7. Start-up and lock time
-------------------------

With the reference off and the supply ramped from 0 to 1.14 V in 10 ns,
the oscillator starts from the noise of its tank and swings 160 mV per side
at the output after 40 ns at slow and 85 C, and 327 mV at slow and -40 C
(row startup). The bias reference reads 36.8 uA at -40 C and 49.3 uA at
85 C in the same runs, so the start-up circuit has left its zero-current
state, and it also pulls the flat line down while the reference is low, so
that the oscillator's servo is biased within the 30 ns. After a 10 ms ramp
the reference reaches 35.1 uA at worst (row bias_slow_ramp, slow and
-40 C) and the flat generator's Vbe/R current 26.1 uA (row bias_flat_ramp,
slow and 85 C). The reference loop keeps 91.2 degrees of phase margin, the
flat loop 85.4 and the oscillator's servo 68.0 degrees at worst, at every
corner and temperature.

Lock time is the time from the moment the reference is applied to the end
of the first input period after which the 3f phase stays within 5 degrees
of its final mean. The reference is applied 2 ns after the oscillator has
started from its operating point. Over ten mismatch samples at the typical
corner, locked at 24.0 GHz on the extracted HBT blocks, the lock time lies
between 0.50 and 1.50 ns (row mismatch_lock_time), and Section 8 gives it
on schematic transistors. The output spectrum and the locked
transient below come from the lock24 run of the same CI run: the
third harmonic carries all but a negligible part of the output power, and
the 3f phase settles within a few input periods.

.. image:: spectrum_24g.png
   :alt: Output spectrum locked at 24.0 GHz

.. image:: locked_transient.png
   :alt: Locked output and its 3f phase error at 24.0 GHz

8. Mismatch
-----------

Matched units are separate instances, so each draws its own mismatch. Ten
samples with fixed seeds run on two netlists, and every sample locks at
24.0 GHz on both.

On the extracted HBT blocks (capacitance only, bias and trim on schematic
transistors), the ten samples run at the typical corner with code 01 (bench
locktime, rows mismatch_lock_time and hrr2_mismatch). The lock time lies
between 0.50 and 1.50 ns against the limit of 10 ns, and the second
harmonic lies 39.3 to 45.3 dB under the third on each side, against the
stretch row's 30 dB (CI run of Section 4).

On schematic transistors, as the specification asks, every block runs on its
schematic and each drawn block carries the wire loads of its own
extraction, which its schematic leaves out because LVS refuses them there.
The ten samples run at the typical corner and at the slow corner, 1.14 V,
-40 and 85 C, and each sample picks its own code from a free-running count,
as the host does (bench sample_lock, rows schematic_lock_time and
schematic_lock_time_slow). The next table comes from ``signoff sim
signoff/riolt_schematic.toml sample_lock`` on commit b0a434f, and the CI run
of commits ddd4163 and 6e528a1 gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Corner
     - Codes picked
     - Lock time
     - P(3f) - P(2f) per side
   * - tt, 1.2 V, 27 C
     - 01 and 10
     - 0.625 to 1.50 ns
     - 39.6 to 44.4 dB
   * - slow, 1.14 V, -40 C
     - 00
     - 0.625 to 1.625 ns
     - 38.5 to 42.0 dB
   * - slow, 1.14 V, 85 C
     - 00
     - 0.250 to 0.875 ns
     - 40.3 to 43.6 dB

With the wire loads the schematic tripler free-runs within 0.1 % of the
extracted blocks at typical and 1.5 to 1.6 % below them at slow, because
the kit scales cparasitic by 1.1 at the cap corner wcs while the extracted
capacitors do not move with the corner (the same bench without mismatch on
both netlists, commit b0a434f). The 16 GHz tone on each output is
common mode, and the buffer's centre-tapped coils short it.

9. Device stress
----------------

The stress bench takes its code from the same stepped free-running run as
the band bench, locks at 23.7, 24.0 and 24.3 GHz in both EN states, and
switches enhancement on with the reference present, at 1.26 V and at -40 and
85 C at every corner. Each run starts with the supply and the bias settled
before the reference is applied, which is the power-up order of Section 3.
The highest collector-emitter voltage over those runs
is listed below, with the highest base-collector forward bias that the same
runs printed (CI run of Section 4). The injection pair, which sits on the
tank, is the highest at every corner.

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
     - 1.398 V (injection)
     - 0.414 V
     - EN = 1, 23.7 GHz
   * - tt, 85 C
     - 01
     - 1.351 V (injection)
     - 0.340 V
     - EN = 1, 24.3 GHz
   * - slow, -40 C
     - 01
     - 1.374 V (injection)
     - 0.369 V
     - EN = 1, 24.3 GHz
   * - slow, 85 C
     - 00
     - 1.344 V (injection)
     - 0.297 V
     - EN = 1, 24.3 GHz
   * - fast, -40 C
     - 11
     - 1.435 V (injection)
     - 0.477 V
     - EN = 1, 24.0 GHz
   * - fast, 85 C
     - 11
     - 1.360 V (injection)
     - 0.364 V
     - EN = 1, 23.7 GHz

The row vce_peak (at most 1.5 V) is met with 65 mV to spare, but the
budget's 1.4 V at 1.26 V is exceeded by 35 mV in the injection pair at fast
and -40 C, because the stronger injection raises the locked tank swing on
its collectors. That aim stands on the list of open items. The
base-collector rule of the headroom budget (at most 0.5 V) is the row
saturation, read by the band bench at every corner and both temperature
ends. It is met with 0.479 V at worst, in an oscillator unit at fast and
-40 C while lock is acquired.

10. Layout of the core
----------------------

The four HBT blocks are drawn by one KLayout script, layout/riolt_core.py,
from the kit's fixed npn13G2 cell and its cmim, rppd and ptap1 PCells, with
every device size read from the block's schematic. Each pair's four units
sit in one row, interleaved A B B A about the pair's axis with a dummy and a
substrate tie at each end, so that both sides of a pair share one centroid.
The two sides are drawn as mirror images, with lines of equal length, and
each matched resistor and cap sits at the mirror place of its partner. Every
block is drawn over a Metal4 ground plane that keeps clear of other nets'
Metal3, Metal4 and Metal5 and has 2 um holes every 20 um (rule Slt.c). Every
ground point (resistor ends, cap plates, substrate ties, dummies) is stacked
straight into the plane through cut arrays, never through a dummy, and every
cut is an array on one grid for the block. The push-push and buffer emitters
each have a resistor of their own under their unit, and in the buffer a
bypass cap of their own beside it, so that no emitter strap crosses the row.
The oscillator's tank nodes run on TopMetal1 strips at the row ends, which
carry the tank and cross-coupling caps. The picture below is written by the
same script.

.. image:: riolt_core.png
   :alt: The four drawn blocks of the core

The blocks and their checks are listed below, from ``signoff run
signoff/riolt_core.toml`` in the CI run of Section 4, which ended SIGNOFF
PASS. Each block's own row runs on Magic's RC extraction, so the wire
resistance is in its figure, at the drawn core's three corners (tt; ss at
1.14 V and -40 C; ff at 1.26 V and 85 C). The three planted layout faults
(one unit strapped to the other side's collector, one unit swapped in the
interleave and one base resistor moved 1.5 um off its mirror place) were
caught, the first by LVS and the others by the centroid test.

.. list-table::
   :header-rows: 1
   :widths: 18 12 12 12 46

   * - Block
     - Area
     - DRC
     - LVS
     - Row on the RC-extracted block (worst)
   * - riolt_pushpush
     - 8551 um2
     - clean
     - match
     - unit peak current at 0 dBm, at most 3 mA (1.89 mA, fast)
   * - riolt_inject
     - 5630 um2
     - clean
     - match
     - unit peak current at 0 dBm, at most 3 mA (0.80 mA, fast)
   * - riolt_osc
     - 6294 um2
     - clean
     - match
     - free-running tank swing per side with its servo, at least 50 mV (479.5 mV, tt, 85 C)
   * - riolt_buffer
     - 21504 um2
     - clean
     - match
     - output per side into 150 ohm at 23.7 and 24.3 GHz, at least 250 mV
       (258.9 mV, slow, -40 C)

The resistance of the paths that the degeneration and the ground return
depend on, read from the RC extraction, is below. Each figure holds the
rppd head's contact (about 7.5/w ohm a head, w in um), which is part of the
resistor. Magic puts no resistance on the wire into an npn13G2, so the
strap from each unit to its stack is estimated from the geometry (about
0.1 ohm).

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Block
     - Path and resistance
     - Share of the resistor fed
   * - riolt_pushpush
     - each emitter to its 20 ohm resistor 0.98 to 1.03 ohm, its ground end
       to VSS 0.71 to 0.77 ohm, of which about 0.7 ohm a head is contact
     - 1.5 % of wiring
   * - riolt_inject
     - the four emitters to C_B and to the damping branch (node B) 0.54 ohm,
       equal for both sides
     - not a resistor
   * - riolt_osc
     - emitter strap to the 150 ohm tail 1.6 ohm with about 1.9 ohm more in
       the head
     - under 1 %
   * - riolt_buffer
     - each emitter to its bypass cap 0.21 ohm, to its 40 ohm resistor
       1.41 ohm and its ground end to VSS 1.52 ohm, of which 1.27 ohm a head
       is contact and pad
     - 0.5 % of wiring

``make rccheck`` (doc/rc_check.py, which writes doc/rc_check.csv) runs
lock24 at typical, band at slow and 85 C and each block's own bench at slow
on both extractions of the same layout. Its run on commit 5c1a4c1, whose
circuit and layout are those of the CI run of Section 4, moved every figure
by less than 3 % except three: the output amplitude by -3.28 % at typical
(378.9 to 366.4 mV) and -3.38 % at slow and 85 C (286.7 to 277.0 mV), and
lock24's phase error by +5.3 % (1.20 to 1.26 degrees). Each block's own
bench moves by less than 3 %. Part of each amplitude move is not wiring:
Magic puts about 7.5/w ohm on each rppd head, where the kit's model, flagged
as extracted, takes off
4.5/w, so every rppd reads about 6/w ohm higher on RC than on capacitance.

Every row of Section 4 whose bench holds one of these blocks simulates its
capacitance-only extraction. The coils and the transformer stay lumped
models outside the drawn core, because Magic extracts no inductance. The
bias block, the trim and the wiring between the blocks are not drawn, so
the top level carries an estimate of 15 fF a tank side for that wiring.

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
  and the band-pass section takes the centre and Q of the band-pass that
  comes closest to the transfer from node A to node B over 12 to 21 GHz, a
  complex multiple of it fitted by least squares. The present network is too
  broad for a -3 dB width (a Q near 1.2 at typical), and the fit's rms
  error is printed as xfmr_fit_rms_pct; the bench stops above 10 %.

The fitted values at the three corners are listed in the next table, from
``make lockpower`` on the sources of commit dc9a3f1 (extracted HBT blocks,
C), with the transistors' lock width from the same command on commit
5c1a4c1, whose circuit is the same. The model cards of the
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
     - 477.4
     - 476.3
     - 479.2
   * - Tank capacitance, code 01, at rest (fF)
     - 56.0
     - 58.8
     - 52.7
   * - Tank loss at rest / at full swing (mS)
     - 1.67 / 2.01
     - 1.67 / 1.97
     - 1.66 / 2.02
   * - Pair g_lin, g0, I_sat (mS, mS, uA)
     - -0.19, 2.96, 516
     - -0.19, 2.96, 408
     - -0.20, 3.07, 636
   * - Pair capacitance C_osc (fF)
     - 33.7
     - 35.9
     - 31.3
   * - Transformer mode f_mix, Q_mix, fit error
     - 16.11 GHz, 1.43, 2.3 %
     - 15.69 GHz, 1.56, 2.5 %
     - 16.54 GHz, 1.33, 2.2 %
   * - 3f current at 8 GHz, 0 dBm, EN = 1 / EN = 0 (uA)
     - 403 / 108
     - 394 / 104
     - 418 / 119
   * - EN = 1 mixed term against the own term at 8 GHz, 0 dBm
     - 2.24 at 178 deg
     - 2.19 at 176 deg
     - 2.34 at -179 deg
   * - Injection fit error, rms of own size, EN = 1 / EN = 0
     - 40.5 % / 14.1 %
     - 42.2 % / 14.2 %
     - 36.4 % / 13.0 %
   * - Free-running, transistors (GHz, mV differential on the tank)
     - 24.36, 304
     - 23.73, 247
     - 25.07, 383
   * - Free-running, model
     - 24.31, 307
     - 23.69, 249
     - 25.02, 387
   * - Lock width at 0 dBm, EN = 1, model
     - 12.67 %
     - 15.91 %
     - 10.16 %
   * - Lock width at 0 dBm, EN = 1, transistors
     - 11.41 %
     - 13.75 %
     - 9.69 %

The linear term g_lin came out negative at every corner. The pair's
negative conductance falls more slowly with amplitude than a tanh alone
gives, because the emitter resistor lets the pair's mean current rise with
the swing, and the fit holds the describing function within 0.3 % rms from
20 to 600 mV. The model is valid over that range of tank amplitude, and its
injection current over -10 to +6 dBm at 7.6 to 8.5 GHz, where it was fitted.

The goal model_agreement asks the model's lock width at 0 dBm, fitted at
the typical corner, to lie within 15 % of the transistors'. It is 11.0 %
wide at typical, 4.9 % at fast and 15.7 % at slow, where it misses
(Section 12). The injection fit with enhancement on leaves 36 to 42 % rms,
because an odd polynomial of the reference does not follow pairs whose
driven current is held by an emitter resistor, so the model is judged at
0 dBm only (Section 5). The fault's figures below were made on the blocks
as first drawn and have not been run again.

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

The CI run of Section 4 met every row of the specification and the project,
the goal model_agreement and both planted circuit faults, and ended SIGNOFF
PASS. The items below are aims of the design that are not met, runs outside
CI that miss, or parts not built. Each stands on the project's list of open
items (signoff/pending), which CI prints, except where the text says that
it is only a note.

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
   * - Lock width at -3 dBm
     - The lock width at -3 dBm is 7.05 % at typical, 8.76 % at slow and
       5.63 % at fast at 27 C, and was 6.11 % at typical and 5.63 % at fast
       at 85 C before the last change to the oscillator's base coupling,
       against 7.2 %. Both band edges still lock at -3 dBm at every corner
       and temperature end.
     - lock_width_low_power
   * - Growth of the lock width
     - The lock width grows 1.62 times from -3 to 0 dBm at typical (1.57 at
       slow, 1.72 at fast) against 1.25, because the pairs switch only
       partly at -3 dBm.
     - lock_growth
   * - Model at slow and away from 0 dBm
     - The model's lock width at 0 dBm is 15.7 % wide of the transistors'
       at slow (11.0 % at typical, 4.9 % at fast), and 0.7 to 2.7 times the
       transistors' at -3 and +3 dBm.
     - model_corners
   * - Output spread
     - The free-running output spreads 2.3 to 2.5 : 1 from slow at -40 C
       to fast at 85 C, code by code, against about 1.3 : 1.
     - output_spread
   * - Output and Vce margins
     - The output meets 250 mV with 284.5 mV at worst but not the aim of
       300 mV, and Vce meets 1.5 V with 1.435 V but not the 1.4 V of the
       headroom budget.
     - output_margin, vce_margin
   * - RC against capacitance
     - make rccheck moves the output amplitude by -3.28 % at typical and
       -3.38 % at slow and 85 C, and lock24's phase error by +5.3 % (1.20
       to 1.26 degrees), against 3 %. Every block bench's figure moves by
       less than 3 %.
     - rc_check
   * - Saturation at two crossings
     - make crossings reads 0.539 V of base-collector forward bias in an
       oscillator unit at fast process, 1.14 V and -40 C, and 0.506 V in
       the buffer with res and cap at wcs and hbt at bcs at -40 C, against
       0.5 V. Every crossing locks the band and both edges at -3 dBm.
     - crossing_saturation
   * - CPU time of CI
     - The CI run of commit d063ce5 took 178.5 CPU minutes against 150,
       while an earlier run of the same circuit took 114.8 and the CPU
       table estimated 118.3. The cause of the spread is not found. With
       the runs on schematic transistors added since, the table estimates
       145.5. The CI run of commit ddd4163 took 150.8, and that of
       commit 6e528a1, the first with no more simulators than cores,
       125.0.
     - cpu_budget
   * - Model of the buffer
     - The model's output is the tank voltage. The buffer's gain and its
       output harmonics are not modelled.
     - note only
   * - Reference above 0 dBm
     - Device stress and the output rows were not run above 0 dBm.
     - note only
