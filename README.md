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
                |        riolt_bias: delta-Vbe/R reference, start-up, mirrors and replicas, EN inverter               |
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
| TRIM1, TRIM0 | input, CMOS | band trim code, 00 highest frequency, each step about -2 % (band bench at tt, extracted HBT blocks, section 3) |

## 3. Results

The four HBT blocks (riolt_pushpush, riolt_inject, riolt_osc, riolt_buffer)
are drawn, and every row whose bench holds one of them simulates their
extracted netlists (Magic, capacitance only); the Status column says which.
The bias block and the trim stay on schematic transistors, and the wiring
between blocks is the top level's estimate, so the sign-off tool calls each
row "met on the schematic". Every figure comes from one run of `signoff run
signoff/riolt.toml --release` on commit 13bcda9 (2026-12-21), which ended
SIGNOFF PASS: every row, the goal model_agreement and both planted circuit
faults passed, and no item of the configuration was open. The circuit is the
one that the CI run of commit 60eb6e5 signed off, and every figure that the
two runs share is the same.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| lock_typical: phase error p-p at 24.0 GHz | at most 10 deg | 0.49 deg | tt | met, extracted HBT blocks |
| lock_band: unlocked points of 23.7 to 24.3 GHz, one code a corner | 0 | 0 | tt, slow, fast | met, extracted HBT blocks |
| lock_width: enhancement on, nominal code | at least 7 % | 7.42 % | tt | met, extracted HBT blocks |
| enhancement_ratio: width off over on | at most 0.667 | 0.042 (off 0.31 %) | tt | met, extracted HBT blocks |
| fundamental_rejection: P(3f) - P(f) per side | at least 20 dB | 46.6 dB | slow | met, extracted HBT blocks |
| output_amplitude: 3f per side into 150 ohm | at least 250 mV | 265.9 mV | slow | met, extracted HBT blocks |
| startup: free-running output per side after a 10 ns ramp | at least 100 mV | 150.5 mV | slow, 1.14 V, 85 C | met, extracted HBT blocks |
| mismatch_lock_time: 10 fixed-seed samples | at most 10 ns | 1.5 ns | tt, sample 1 | met, extracted HBT blocks |
| supply_power: locked at 24.0 GHz, 1.2 V, 27 C | at most 30 mW | 10.7 mW | tt | met, extracted HBT blocks |
| vce_peak: any npn13G2 at 1.26 V | at most 1.5 V | 1.456 V | fast, -40 C | met, extracted HBT blocks |
| hrr2_mismatch (stretch): P(3f) - P(2f) per side | at least 30 dB | 43.3 dB | tt, sample 6 | met, extracted HBT blocks |
| bias_slow_ramp: reference after a 10 ms ramp | at least 30 uA | 35.1 uA | slow, -40 C | met, schematic (bias alone) |
| bias_phase_margin: reference loop | at least 60 deg | 91.4 deg | fast, -40 C | met, schematic (bias alone) |
| model_lock_width (stretch): Verilog-A model at 0 dBm | goal model_agreement: within 15 % of lock_width | 7.19 %, 3.1 % from 7.42 % | tt | met, model fitted on extracted HBT blocks |
| transformer_peak: A to B transfer peak | 15.2 to 16.8 GHz | 16.50 GHz (15.55 at slow) | fast | met, extracted HBT blocks |
| transformer_phase: against v(B) = -v(A) at 16 GHz | within 30 deg | -13.6 deg | slow | met, extracted HBT blocks |
| transformer_modes: distance from 8, 24, 32 GHz | at least 10 % | 31.25 % | fast | met, extracted HBT blocks |
| transformer_driven_phase: 2f at B against -2f at A, both pairs at 0 dBm | within 30 deg | -7.6 deg | slow | met, extracted HBT blocks |
| pairs_peak_current: unit driven at 0 dBm | at most 3 mA | 1.23 mA | slow | met, extracted HBT blocks |
| pairs_enhancement: 3f injection current on over off | at least 1.6 | 6.42 | slow | met, extracted HBT blocks |
| saturation: base-collector forward bias of any npn13G2, locked over the band | at most 0.5 V | 0.434 V | slow | met, extracted HBT blocks |
| trim_q: switched trim capacitance at 24 GHz | at least 30 | 43.3 | slow | met, schematic (trim alone) |
| bias_headroom: supply less highest bias node | at least 0.15 V | 0.188 V | slow, -40 C | met, extracted HBT blocks |
| bias_ring: reference ring after a supply step | at most 1 % | 0 % | tt | met, schematic (bias alone) |

The band bench takes the code nearest 24.0 GHz at each corner and locks over
the grid with it. The codes and free-running frequencies that the same run
printed are in the next table.

| Corner | 00 | 01 | 10 | 11 | Code used | Offset from 24.0 GHz |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 24.71 | 24.20 | 23.67 | 23.23 GHz | 01 | +0.84 % |
| slow, 1.14 V, -40 C | 23.99 | 23.46 | 22.91 | 22.44 GHz | 00 | -0.02 % |
| fast, 1.26 V, 85 C | 25.38 | 24.94 | 24.47 | 24.06 GHz | 11 | +0.24 % |

Every code used stays within 0.84 % of 24.0 GHz, inside the 2 % that the
re-centred tank allows. With enhancement on, the core locks from 23.07 to
24.84 GHz at typical on code 01, and with it off from 24.13 to 24.20 GHz
(lockrange bench, same run). At fast the 23.7 GHz point locks with 5.3
degrees of phase error peak to peak, the largest of the grid, because the
code's free-running frequency lies 1.5 % above it; the margin there is thin.
The startup bench read a reference current of 36.7 uA at -40 C and 50.6 uA
at 85 C, 30 ns after the ramp at slow and 1.14 V.

The four drawn blocks pass DRC with no error and match their schematics in LVS
(`signoff run signoff/riolt_core.toml` on commit f114a37, SIGNOFF PASS). That
configuration also holds one row for each block alone on its extracted
netlist, at the corners of the drawn core, and two planted layout faults.

| Block | Row | Limit | Worst | Area | Extracted wiring |
|---|---|---|---|---|---|
| riolt_pushpush | pushpush_peak_current: unit peak at 0 dBm | at most 3 mA | 1.69 mA, slow | 8684 um2 | capacitance |
| riolt_inject | inject_peak_current: unit peak at 0 dBm | at most 3 mA | 0.51 mA, slow | 6100 um2 | capacitance |
| riolt_osc | osc_swing: free-running tank swing per side | at least 50 mV | 393 mV, slow | 10300 um2 | capacitance |
| riolt_buffer | buffer_output: per side into 150 ohm at 23.7 and 24.3 GHz | at least 250 mV | 273.6 mV, slow | 35841 um2 | capacitance |

Each block is simulated alone there on its extracted netlist, with the
coils and the bias that it needs on schematic, at the drawn core's three
corners (tt; ss at 1.14 V and -40 C; ff at 1.26 V and 85 C). The planted LVS
fault (one unit strapped to the other side's collector) and the planted
swapped unit, which only the centroid test sees, were both caught.

The release run left no item of its configuration open. The project's own
list of open items, `signoff/pending`, which CI prints, still holds three
rows: assembled_core (the bias, the trim and the wiring between blocks are
not drawn), crossing_slow_hot (code 00 free-runs at 23.73 GHz at slow,
1.14 V and 85 C, so 24.1 to 24.3 GHz do not lock there) and
crossing_saturation (the buffer's base-collector junction reaches 0.517 to
0.595 V at 1.14 V and -40 C at typical and fast process). Each is described
with its figure in the datasheet, section 12.

## 4. Layout

`layout/riolt_core.py` draws each block from the kit's fixed npn13G2 cell
and its cmim, rppd and ptap1 PCells, placed one at a time, and reads every
device size from the block's schematic. Each pair's four units sit in one row,
interleaved A B B A with a dummy at each end, the collectors strapped upwards
and the bases downwards to Metal2 tracks on their own sides of the row. The
picture below is written by the same script.

![The four drawn blocks](doc/riolt_core.png)

The test `tests/test_centroid.py` traces each unit's base through the metal of
the built GDS and checks that the two sides of every pair share one centroid
and that the dummies end the row, because DRC and LVS pass a unit swapped in
the interleave. The coils and the transformer stay lumped models outside the
drawn core, and the assembled core (blocks, trim, bias and the wiring between
them) is not drawn yet.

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
| tt | 7.19 % | 7.42 % | sign-off run of section 3 |
| slow | 17.0 % | 21.9 % | make lockpower |
| fast | 2.81 % | 2.35 % | make lockpower |

The goal model_agreement holds the model to the transistors at typical
only. At slow the model is 22 % narrower and at fast 20 % wider, where its
injection fit leaves 22 % and 5 % rms error.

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
Its last run (commit 53a4a2b, 2026-12-21, extracted HBT blocks with bias and
trim on schematic transistors, 30 minutes on 8 cores and 171 CPU minutes)
found the following misses, each on the pending list.

| Crossing | Bench | Row | Limit | Figure | Pending item |
|---|---|---|---|---|---|
| slow process, 1.14 V, 85 C | band | lock_band | 0 unlocked points | 3 (24.1 to 24.3 GHz; code 00 free-runs at 23.73 GHz) | crossing_slow_hot |
| slow process, 1.14 V, 85 C | band | output_amplitude | at least 250 mV | 112 mV, at an unlocked point | crossing_slow_hot |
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

Outside CI, `make crossings`, `make lockpower`, `make plots` and `make
cputable` remake the tables and plots of the datasheet, each named in the
file that it writes.

`make check` is what `.ci/run` calls. `signoff run` ends with one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands on the pending list, `signoff/pending`, which the check prints first.

## 8. Runs and CPU time

Runs are counted, never timed, so the CI budget follows from this table. The
run counts are those of the sign-off run of section 3. The CPU time of a run
was measured once, by `make cputable` (doc/cpu_table.py, which writes
doc/cpu_table.csv) on 2026-12-21, on the sources of commit 53a4a2b for every
bench but model, and of commit f114a37 for model, with extracted blocks, at
the corner the file names for each bench. A run of a command bench is one of
its ngspice decks; most of the model bench's runs are of the model itself,
which take well under a second each.

| Bench | Where in CI | ngspice runs in CI | CPU a run (s) | Estimated CPU in CI (min) |
|---|---|---|---|---|
| lock24 | tt | 1 | 59.8 | 1.0 |
| band | tt, slow, fast | 33 | 39.5 | 21.7 |
| lockrange | tt | 33 | 48.4 | 26.6 |
| startup | slow at -40 and 85 C | 2 | 132.7 | 4.4 |
| locktime | tt, 10 samples | 10 | 77.3 | 12.9 |
| stress | every corner at 1.26 V, -40 and 85 C | 66 | 30.5 | 33.5 |
| xfmr_ac | every corner | 3 | 7.8 | 0.4 |
| pairs_driven | every corner | 3 | 71.1 | 3.6 |
| trim_q | every corner | 3 | 2.4 | 0.1 |
| bias_dc | slow at -40 and 85 C | 2 | 3.8 | 0.1 |
| bias_ramp | every corner at -40 and 85 C | 6 | 6.2 | 0.6 |
| bias_loop | every corner at -40 and 85 C | 6 | 1.7 | 0.2 |
| bias_step | every corner | 3 | 4.5 | 0.2 |
| model | tt | 78 | 5.1 | 6.6 |
| fault bias_startup_gate (bias_ramp) | every corner at -40 and 85 C | 6 | 6.2 | 0.6 |
| fault reversed_winding (xfmr_ac) | every corner | 3 | 7.8 | 0.4 |
| core_pushpush (riolt_core) | the drawn core's three corners | 3 | 22.9 | 1.1 |
| core_inject (riolt_core) | the drawn core's three corners | 3 | 23.8 | 1.2 |
| core_osc (riolt_core) | the drawn core's three corners | 3 | 53.4 | 2.7 |
| buffer_drive (riolt_core) | the drawn core's three corners | 3 | 22.9 | 1.1 |
| all benches | | 270 | | 119.2 |

The CI run of commit 840442d (`.ci/run` on a clean clone with an empty
HOME, 2026-12-21) took 17.0 minutes on 8 cores and 122.2 CPU minutes (121.1
user, 1.1 system), pip, layout, model, DRC, LVS, extraction and unit tests
included, under the 150 CPU minutes of the budget. The run before it, of
commit 0496db1 with the same benches, took 137.9 CPU minutes on the same
machine, so the CPU time of one run spreads by about 12 %. Both configurations ended
SIGNOFF PASS there, and every row printed the same figure as the sign-off run
of section 3. The per-run figures of the table include the extraction of the
drawn blocks that each `signoff sim` makes, so the estimate of a bench with
few runs is high. The design benches osc_free, tank_noise, the crossings and
`make lockpower` are not run by CI.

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
| doc/ | datasheet and its plots, design review, design failures, the crossings, lock range and CPU tables with their generators |
