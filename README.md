# Riolt

Riolt is a 24 GHz injection-locked frequency tripler IP on IHP SG13G2 for the
local-oscillator path of a point-to-point microwave backhaul transceiver. An
8 GHz differential reference drives a push-push pair and an injection pair. The
push-push pair's second harmonic reaches the injection pair's common-emitter
node through a transformer resonated at 16 GHz, where it mixes with the
fundamental into a larger third-harmonic current. That current locks a
cross-coupled oscillator on a second-order LC tank with a two-bit switched
cmim trim, and a common-emitter LC buffer drives 150 ohm per side. The RF path
uses npn13G2 and the bias and switches use sg13_lv MOS. The supply is 1.14 to
1.26 V and the temperature -40 to 85 C.

EN and TRIM are static pins, held by the host and buffered inside by
transistor-level inverters. The IP has no other logic, so no logic
testbench, gate-level flow or logic fault applies to it.

The datasheet is doc/datasheet.rst. A Verilog-A model of the tripler,
model/riolt_ilft.va, is fitted to the transistors at each corner and gives
the lock range against input power (section 5).

## 1. Block diagram

```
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
                |  riolt_bias: delta-Vbe/R reference, flat current, oscillator servo, start-up, replicas, EN inverter |
                +-----------------------------------------------------------------------------------------------------+
```

## 2. Ports

The IP has one supply and static control inputs, which the host's register
bank holds.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.14 to 1.26 V |
| VSS | ground | substrate and ground |
| INP, INN | input | 8 GHz reference, 100 ohm differential on-chip termination, AC-coupled to the pairs |
| OUTP, OUTN | output | 24 GHz, DC-blocked inside, each into 150 ohm AC-coupled |
| EN | input, CMOS | 1 turns the push-push pair on (enhancement), 0 leaves conventional injection |
| TRIM1, TRIM0 | input, CMOS | band trim code, 00 highest frequency, each step about -3 % (band bench, extracted HBT blocks, section 3) |

## 3. Results

The four HBT blocks (riolt_pushpush, riolt_inject, riolt_osc, riolt_buffer)
are drawn, and every acceptance row whose bench holds one of them simulates
their extracted netlists (Magic, capacitance only). The bias block and the
trim stay on schematic transistors, and the wiring between blocks is the top
level's estimate, so the sign-off tool calls each row "met on the
schematic". Every figure in this section comes from the CI run of commit
b56cb8d (`.ci/run` on a clean clone with an empty HOME, 2026-12-21), in
which `signoff run signoff/riolt.toml` ended SIGNOFF OPEN: every row, the
goal model_agreement and both planted circuit faults passed, except
lock_band and output_amplitude at slow process, 1.14 V and 85 C, which
stand on the pending list. The Margin column gives the figure against its
limit, with the worst case's distance as a share of the limit.

| Row | Limit | Worst | Margin | Where | Status |
|---|---|---|---|---|---|
| lock_typical: phase error p-p at 24.0 GHz | at most 10 deg | 0.55 deg | 9.45 deg (94 %) | tt | met, extracted HBT blocks (C) |
| lock_band: unlocked points of 23.7 to 24.3 GHz, one code a corner and temperature | 0 | 2 | missed by 2 points | slow, 85 C (0 at every other corner and end) | open, extracted HBT blocks (C) |
| lock_width: enhancement on, nominal code | at least 7 % | 7.27 % | 0.27 % (3.8 %) | tt | met, extracted HBT blocks (C) |
| enhancement_ratio: width off over on | at most 0.667 | 0.065 (off 0.47 %) | 0.60 (90 %) | tt | met, extracted HBT blocks (C) |
| fundamental_rejection: P(3f) - P(f) per side | at least 20 dB | 42.9 dB | 22.9 dB | slow, 85 C | met, extracted HBT blocks (C) |
| output_amplitude: 3f per side into 150 ohm | at least 250 mV | 122.2 mV | missed by 127.8 mV (256.2 mV, 2.5 %, elsewhere) | slow, 85 C (slow, -40 C elsewhere) | open, extracted HBT blocks (C) |
| startup: free-running output per side after a 10 ns ramp | at least 100 mV | 143.7 mV | 43.7 mV (44 %) | slow, 1.14 V, 85 C | met, extracted HBT blocks (C) |
| mismatch_lock_time: 10 fixed-seed samples | at most 10 ns | 1.38 ns | 8.62 ns (86 %) | tt, sample 1 | met, extracted HBT blocks (C) |
| supply_power: locked at 24.0 GHz, 1.2 V, 27 C | at most 30 mW | 10.5 mW | 19.5 mW (65 %) | tt | met, extracted HBT blocks (C) |
| vce_peak: any npn13G2 at 1.26 V | at most 1.5 V | 1.469 V | 31 mV (2.1 %) | fast, -40 C | met, extracted HBT blocks (C) |
| hrr2_mismatch (stretch): P(3f) - P(2f) per side | at least 30 dB | 42.7 dB | 12.7 dB | tt, sample 3 | met, extracted HBT blocks (C) |
| bias_slow_ramp: reference after a 10 ms ramp | at least 30 uA | 35.1 uA | 5.1 uA (17 %) | slow, -40 C | met, schematic (bias alone) |
| bias_phase_margin: reference loop | at least 60 deg | 91.4 deg | 31.4 deg (52 %) | fast, -40 C | met, schematic (bias alone) |
| model_lock_width (stretch): Verilog-A model at 0 dBm | goal model_agreement: within 15 % of lock_width | 6.88 %, 5.4 % from 7.27 % | 9.6 % of the goal's 15 % | tt | met, model fitted on extracted HBT blocks (C) |
| transformer_peak: A to B transfer peak | 15.2 to 16.8 GHz | 15.62 GHz (16.48 at fast) | 0.32 GHz (1.9 %) at fast | slow | met, extracted HBT blocks (C) |
| transformer_phase: against v(B) = -v(A) at 16 GHz | within 30 deg | -12.3 deg | 17.7 deg | slow | met, extracted HBT blocks (C) |
| transformer_modes: distance from 8, 24, 32 GHz | at least 10 % | 31.25 % | 21.3 % | fast | met, extracted HBT blocks (C) |
| transformer_driven_phase: 2f at B against -2f at A, both pairs at 0 dBm | within 30 deg | -7.5 deg | 22.5 deg | slow | met, extracted HBT blocks (C) |
| pairs_peak_current: unit driven at 0 dBm | at most 3 mA | 1.20 mA | 1.80 mA (60 %) | slow | met, extracted HBT blocks (C) |
| pairs_enhancement: 3f injection current on over off | at least 1.6 | 6.20 | 4.60 | slow | met, extracted HBT blocks (C) |
| saturation: base-collector forward bias of any npn13G2, locked over the band | at most 0.5 V | 0.451 V | 49 mV (9.9 %) | slow, -40 C | met, extracted HBT blocks (C) |
| trim_q: switched trim capacitance at 24 GHz | at least 30 | 43.3 | 13.3 (44 %) | slow | met, schematic (trim alone) |
| bias_headroom: supply less highest bias node | at least 0.15 V | 0.188 V | 38 mV (25 %) | slow, -40 C | met, extracted HBT blocks (C) |
| bias_ring: reference ring after a supply step | at most 1 % | 0 % | 1 % | tt | met, schematic (bias alone) |

The band rows run at -40 and 85 C at each corner's process and supply. The
band bench takes the code nearest 24.0 GHz at each point and locks over the
grid with it. The codes and free-running frequencies that the same run
printed are in the next table.

| Corner | 00 | 01 | 10 | 11 | Code used | Offset from 24.0 GHz | Unlocked |
|---|---|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 24.88 | 24.36 | 23.82 | 23.36 GHz | 10 | -0.75 % | 0 |
| tt, 1.2 V, 85 C | 24.61 | 24.11 | 23.59 | 23.14 GHz | 01 | +0.45 % | 0 |
| slow, 1.14 V, -40 C | 24.10 | 23.55 | 22.99 | 22.52 GHz | 00 | +0.40 % | 0 |
| slow, 1.14 V, 85 C | 23.83 | 23.30 | 22.76 | 22.30 GHz | 00 | -0.72 % | 2 (24.2, 24.3 GHz) |
| fast, 1.26 V, -40 C | 25.72 | 25.23 | 24.72 | 24.28 GHz | 11 | +1.14 % | 0 |
| fast, 1.26 V, 85 C | 25.35 | 24.91 | 24.43 | 24.02 GHz | 11 | +0.09 % | 0 |

With enhancement on, the core locks from 23.10 to 24.84 GHz at typical on
code 01, and with it off from 24.12 to 24.24 GHz (lockrange bench, same
run). At fast the lock spans only about -1.3 % to +1.1 % of the code's
free-running frequency, so code 11 must sit within about 0.1 % of
24.03 GHz there, and at slow and 85 C no code lies above 23.83 GHz. The
lock holds over the whole range only once the circuit keeps the
oscillator's strength and the injection together over temperature, which
is not built yet. The startup bench read a reference current of 36.7 uA at
-40 C and 50.5 uA at 85 C, 30 ns after the ramp at slow and 1.14 V.

The four drawn blocks pass DRC with no error and match their schematics in
LVS, and each block's own row runs on Magic's RC extraction, so the wire
resistance is in those figures (`signoff run signoff/riolt_core.toml` in the
same CI run, SIGNOFF PASS).

| Block | Row | Limit | Worst, RC extraction | Area |
|---|---|---|---|---|
| riolt_pushpush | pushpush_peak_current: unit peak at 0 dBm | at most 3 mA | 1.63 mA, slow | 5121 um2 |
| riolt_inject | inject_peak_current: unit peak at 0 dBm | at most 3 mA | 0.52 mA, slow | 3516 um2 |
| riolt_osc | osc_swing: free-running tank swing per side | at least 50 mV | 447 mV, slow | 6294 um2 |
| riolt_buffer | buffer_output: per side into 150 ohm at 23.7 and 24.3 GHz | at least 250 mV | 268.8 mV, slow | 21481 um2 |

Each block is simulated alone there, with the coils and the bias that it
needs on schematic, at the drawn core's three corners (tt; ss at 1.14 V and
-40 C; ff at 1.26 V and 85 C). The three planted layout faults were caught:
one unit strapped to the other side's collector (LVS), a unit swapped in the
interleave and a base resistor moved 1.5 um off its mirror place (both by
the centroid test).

`make rccheck` (outside CI) runs lock24 at typical, band at slow and 85 C
and each block's own bench at slow on both extractions of the same layout
and writes doc/rc_check.csv. Its last run, on commit 3cd2f86, whose circuit
and layout the CI run above signed off, gave the moves below (RC against
capacitance only).

| Bench | Figure | Capacitance only | RC | Move |
|---|---|---|---|---|
| lock24, tt | phase error p-p | 0.554 deg | 0.549 deg | -0.85 % |
| lock24, tt | amplitude | 360.7 mV | 350.3 mV | -2.89 % |
| lock24, tt | fundamental rejection | 56.0 dB | 54.6 dB | -2.61 % |
| lock24, tt | supply power | 10.53 mW | 10.39 mW | -1.33 % |
| band, slow, 85 C | code, f0, unlocked points | 00, 23.83 GHz, 2 | 00, 23.84 GHz, 2 | 0, +0.04 %, 0 |
| band, slow, 85 C | fundamental rejection | 42.9 dB | 39.3 dB | -8.36 % |
| band, slow, 85 C | amplitude | 122.2 mV | 114.2 mV | -6.58 % |
| band, slow, 85 C | supply power, forward bias | 8.70 mW, 0.310 V | 8.60 mW, 0.307 V | -1.16 %, -0.80 % |
| core_pushpush, slow | 2f current, average, unit peak | 2250 uA, 1.054 mA, 1.644 mA | 2220 uA, 1.047 mA, 1.625 mA | -1.36 %, -0.67 %, -1.12 % |
| core_inject, slow | 3f current, average, unit peak, 2f at B | 90.2 uA, 0.560 mA, 0.510 mA, 47.9 mV | 90.7 uA, 0.569 mA, 0.516 mA, 48.2 mV | +0.55 %, +1.59 %, +1.33 %, +0.62 % |
| core_osc, slow | frequency, swing | 29.19 GHz, 457.3 mV | 29.22 GHz, 446.9 mV | +0.09 %, -2.28 % |
| buffer_drive, slow | output, h2, current, Vce, forward bias | 273.0 mV, -10.49 dBc, 3.76 mA, 1.134 V, 0.371 V | 268.8 mV, -10.55 dBc, 3.72 mA, 1.129 V, 0.374 V | -1.53 %, -0.49 %, -1.01 %, -0.43 %, +1.00 % |

Every figure moves by less than 3 % except the rejection and amplitude at
slow and 85 C, which are read at the two unlocked points, where the output
beats and moves with any small change; that case stands on the pending list
as rc_check_slow_hot. Part of every move is not wiring: Magic puts about
7.5/w ohm (w in um) on each rppd head, where the kit's model, flagged as
extracted, takes off 4.5/w, so every rppd reads about 6/w ohm higher on RC
than on capacitance.

The project's own list of open items, `signoff/pending`, which CI prints,
holds five rows: assembled_core (the bias, the trim and the wiring between
blocks are not drawn), lock_band and output_amplitude at slow process,
1.14 V and 85 C, rc_check_slow_hot, and crossing_saturation (the buffer's
base-collector junction reached 0.517 to 0.595 V at 1.14 V and -40 C at
typical and fast process in the last crossings run, on the blocks as drawn
before the ground plane). Each is described with its figure in the
datasheet, section 12.

## 4. Layout

`layout/riolt_core.py` draws each block from the kit's fixed npn13G2 cell
and its cmim, rppd and ptap1 PCells, and reads every device size from the
block's schematic. Each pair's four units sit in one row, interleaved A B B A
about the pair's axis with a dummy and a substrate tie at each end, and the
two sides are drawn as mirror images, with lines of equal length and each
matched resistor and cap at the mirror place of its partner. Every block is
drawn over a Metal4 ground plane that keeps clear of other nets' Metal3,
Metal4 and Metal5, and every ground point (resistor ends, cap plates, ties,
dummies) is stacked straight into it through cut arrays, never through a
dummy. All cuts are arrays on one grid for the block. The push-push and
buffer emitters each have a resistor of their own under their unit (and in
the buffer a bypass cap of their own beside it), so no emitter strap crosses
the row, and the oscillator's tank nodes run on TopMetal1 strips at the row
ends, which carry the tank and cross-coupling caps. The picture below is
written by the same script.

![The four drawn blocks](doc/riolt_core.png)

The resistance of each emitter, degeneration and ground path, read from
Magic's RC extraction of the drawn blocks, is in the next table. Each figure
holds the rppd head's contact (about 7.5/w ohm a head, w in um), which is
part of the resistor and is given apart where it dominates. Magic puts no
resistance on the wire into an npn13G2, so the short strap from each unit to
its stack is estimated from the geometry (about 0.1 ohm).

| Block | Path | Resistance | Share of the resistor fed |
|---|---|---|---|
| riolt_pushpush | each emitter to its 20 ohm resistor, and its ground end to VSS | 0.98 to 1.03 and 0.71 to 0.77 ohm, of which about 0.7 ohm a head is contact, so 0.3 ohm of wiring | 1.5 % |
| riolt_inject | the four emitters to C_B and to the damping branch (node B) | 0.54 ohm, equal on both sides | not a resistor |
| riolt_osc | emitter strap to the 150 ohm tail, and its ground end to VSS | 1.6 ohm (about 1.9 ohm a head is contact), 3.0 ohm with the head | under 1 % |
| riolt_buffer | each emitter to its bypass cap, to its 40 ohm resistor, and ground end to VSS | 0.21, 1.41 and 1.52 ohm, of which 1.27 ohm a head is contact and pad, so about 0.2 ohm of wiring a side | 0.5 % |

The centroid test (`tests/test_centroid.py`) reads the built GDS. It traces
each unit's base through the metal and checks that the two sides of every
pair share one centroid and that the dummies end the row, and it finds each
matched resistor and cap by the nets its terminals reach and checks that it
sits at the mirror image of its partner about the pair's axis within 1 um.
DRC and LVS pass a unit swapped in the interleave and a matched part moved off
its place, so this test covers both. The coils and the transformer stay
lumped models outside the drawn core, and the assembled core (blocks, trim,
bias and the wiring between them) is not drawn yet.

## 5. Model and lock range against input power

`model/riolt_ilft.va` is a parallel tank with the oscillator pair as a
linear term plus a tanh conductance, and an injection current made of odd
powers of the reference and of the reference mixed with its square, its
fourth and its sixth power through a second-order section at the 16 GHz
mode, with one coefficient set for each EN state. Every construct is
continuous-time, so OpenVAF compiles it (`make model`). The bench model
(`python3 -m riolt model`) fits every parameter at the corner being run from
AC, describing-function and short-circuit runs of the extracted blocks, and
then finds the model's lock width at 0 dBm by the transistors' own
bisection and lock measure. The datasheet (section 11) gives the equations,
the fits and their errors.

| Corner | Model at 0 dBm, EN = 1 | Transistors at 0 dBm, EN = 1 | Run |
|---|---|---|---|
| tt | 6.88 % | 7.27 % | CI run of section 3 (redrawn blocks, C) |
| slow | 17.0 % | 21.9 % | make lockpower, blocks as first drawn (C) |
| fast | 2.81 % | 2.35 % | make lockpower, blocks as first drawn (C) |

The goal model_agreement holds the model to the transistors at typical
only. At slow the model was 22 % narrower and at fast 20 % wider, where its
injection fit left 22 % and 5 % rms error. The slow and fast rows and the
lock range against input power below were made on the blocks as first
drawn, before the ground plane, and have not been run again on the redrawn
blocks.

`make lockpower` (outside CI) sweeps the model's lock range from -10 to
+6 dBm at the three corners in both EN states, runs the transistors' lock
range at -6, 0 and +3 dBm at typical and at 0 dBm at slow and fast, and
writes `doc/lock_power.csv`, `doc/lock_power_check.csv` and the model cards
`model/riolt_ilft_{tt,slow,fast}.model`. Its model runs were made on the
sources of commit f114a37, and its transistor runs on the same circuit, whose
design, layout and benches are unchanged since commit 60eb6e5. At typical the model gives 7.19 % at 0 dBm and 20.5 % at
+3 dBm, against 7.42 % and 24.5 % on the transistors. At -6 dBm the
transistors lock over 0.16 % and the model does not settle into lock in the
bench's window.

The planted fault reversed_winding winds the transformer's source coil the
other way. The row transformer_phase catches it (177 degrees at tt), and in
a patched copy the model bench's EN = 1 mixed term moved from 2.96 times the
pair's own term at 175 degrees to 1.00 times at -30 degrees, and the model's
lock width from 7.19 % to 4.85 % (`signoff sim` at tt, on commit f114a37).

## 6. Crossings

`make crossings` runs each block's shortest bench and the band bench, which
holds the saturation row, at the crossings of the ranges
(`crossings/riolt_crossings.toml`, outside CI) and writes `doc/crossings.csv`.
Its last run (commit 53a4a2b, 2026-12-21, extracted HBT blocks as first
drawn, before the ground plane, with bias and trim on schematic transistors,
30 minutes on 8 cores and 171 CPU minutes) found the following misses. It has
not been run again on the redrawn blocks. Slow process at 1.14 V and 85 C is
now a point of the band rows in CI, where it is still missed (section 3), so
it stands on the pending list under those rows; the saturation misses stand
as crossing_saturation.

| Crossing | Bench | Row | Limit | Figure | Pending item |
|---|---|---|---|---|---|
| slow process, 1.14 V, 85 C | band | lock_band | 0 unlocked points | 3 (24.1 to 24.3 GHz; code 00 free-runs at 23.73 GHz) | riolt:spec:lock_band |
| slow process, 1.14 V, 85 C | band | output_amplitude | at least 250 mV | 112 mV, at an unlocked point | riolt:spec:output_amplitude |
| typical, 1.14 V, -40 C | band | saturation | at most 0.5 V | 0.517 V, buffer | crossing_saturation |
| fast process, 1.14 V, -40 C | band | saturation | at most 0.5 V | 0.595 V, buffer | crossing_saturation |
| fast process, 1.26 V, -40 C | band | saturation | at most 0.5 V | 0.547 V, buffer | crossing_saturation |
| res and cap at wcs, hbt at bcs, 1.2 V, 27 C | band | saturation | at most 0.5 V | 0.519 V, buffer | crossing_saturation |

Every other row that those benches hold was met at every crossing, on the
extracted HBT blocks with bias and trim on schematic transistors. The bias
benches run at -40 and 85 C at every crossing, as their rows ask, so the
table lists both temperatures for them. The design bench osc_free and the
drawn core's buffer_drive printed their figures with no row of their own
there: the free-running tank swing was 110 mV at least (typical, 1.14 V,
-40 C) and the buffer's output 296 mV at least (slow process, 1.14 V, 85 C).

## 7. Set-up

The project needs these tools on the machine: ngspice, OpenVAF (`openvaf`,
which compiles the Verilog-A model), the IHP SG13G2 kit under `PDK_ROOT`,
Python 3.11 with `venv`, KLayout's Python module in the Python that
`PYTHON_EXE` names (default `/opt/eda/bin/python3`), and `signoff`, the
sign-off command. The Python packages (NumPy, spicelib, Matplotlib, pytest and
the klayout module) are installed into `build/venv` by the Makefile.

Two commands set the project up and use it:

```
make lock24     # main job: locked at 24.0 GHz at the typical corner, prints its figures
make check      # layout, model, unit tests, then signoff run on each configuration in signoff/
```

Outside CI, `make crossings`, `make lockpower`, `make rccheck`, `make plots`
and `make cputable` remake the tables and plots of the datasheet, each named
in the file that it writes.

`make check` is what `.ci/run` calls. `signoff run` ends with one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands on the pending list, `signoff/pending`, which the check prints first.

## 8. Runs and CPU time

Runs are counted, never timed, so the CI budget follows from this table. The
run counts are those of the CI run of section 3, read from the decks that it
left. The CPU time of a run was measured once, by `make cputable`
(doc/cpu_table.py, which writes doc/cpu_table.csv) on 2026-12-21, on the
sources of commit 3cd2f86, whose circuit and layout the CI run signed off,
with extracted blocks, at the corner the file names for each bench, with
nothing else running on the machine. A run of a command bench is one of its
ngspice decks; most of the model bench's runs are of the model itself, which
take well under a second each. The band bench tries a second code where a
point does not lock, which added 7 runs at slow and 85 C.

| Bench | Where in CI | ngspice runs in CI | CPU a run (s) | Estimated CPU in CI (min) |
|---|---|---|---|---|
| lock24 | tt | 1 | 20.7 | 0.3 |
| band | every corner, -40 and 85 C | 73 | 16.3 | 19.8 |
| lockrange | tt | 33 | 17.4 | 9.6 |
| startup | slow at -40 and 85 C | 2 | 55.6 | 1.9 |
| locktime | tt, 10 samples | 10 | 30.6 | 5.1 |
| stress | every corner at 1.26 V, -40 and 85 C | 66 | 12.3 | 13.5 |
| xfmr_ac | every corner | 3 | 3.5 | 0.2 |
| pairs_driven | every corner | 3 | 24.2 | 1.2 |
| trim_q | every corner | 3 | 1.5 | 0.1 |
| bias_dc | slow at -40 and 85 C | 2 | 1.9 | 0.1 |
| bias_ramp | every corner at -40 and 85 C | 6 | 2.5 | 0.3 |
| bias_loop | every corner at -40 and 85 C | 6 | 0.9 | 0.1 |
| bias_step | every corner | 3 | 2.1 | 0.1 |
| model | tt | 92 | 1.4 | 2.1 |
| fault bias_startup_gate (bias_ramp) | every corner at -40 and 85 C | 6 | 2.5 | 0.3 |
| fault reversed_winding (xfmr_ac) | every corner | 3 | 3.5 | 0.2 |
| core_pushpush (riolt_core, RC) | the drawn core's three corners | 3 | 13.4 | 0.7 |
| core_inject (riolt_core, RC) | the drawn core's three corners | 3 | 9.8 | 0.5 |
| core_osc (riolt_core, RC) | the drawn core's three corners | 3 | 20.6 | 1.0 |
| buffer_drive (riolt_core, RC) | the drawn core's three corners | 3 | 14.0 | 0.7 |
| all benches | | 284 | | 57.7 |

The CI run of commit b56cb8d (`.ci/run` on a clean clone with an empty HOME,
2026-12-21) took 9.4 minutes on 8 cores and 69.0 CPU minutes (68.5 user, 0.5 system), pip,
layout, model, DRC, LVS, extraction, faults and unit tests included, under the
150 CPU minutes of the budget. The CI run of commit 5e2cc39, which changed
only how the layout script is written and its temp folder (the GDS is the
same), took 9.9 minutes and 73.3 CPU minutes and printed the same figure for
every row. The per-run CPU is less than half of what the
first drawn blocks took (band 16.3 s against 39.5 s a run), because the
ground plane leaves far fewer coupling capacitors between signal nets in the
extracted netlists. The per-run figures of the table include the extraction
of the drawn blocks that each `signoff sim` makes, so the estimate of a bench
with few runs is high. The design benches osc_free, tank_noise, the
crossings, `make lockpower` and `make rccheck` are not run by CI.

## 9. Repository

| Folder | Contents |
|---|---|
| design/ | one block a file, the coils and the top level (riolt.spice) |
| layout/ | the layout script of the four HBT blocks |
| bench/ | ngspice testbenches, with top.inc holding the sources and loads of the whole core |
| riolt/ | the measurement package (lock, lock time, harmonics, power, the command benches, the model's fits) |
| model/ | the Verilog-A model and its fitted cards at three corners |
| tests/ | unit tests, the centroid test, inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by make crossings |
| lockpower/ | the configuration of the lock range against input power, run by make lockpower |
| doc/ | datasheet and its plots, design review, design failures, the crossings, lock range, RC comparison and CPU tables with their generators |
