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
                | R_E 150 ohm    |   16 GHz  node B               |          | riolt_trim      |<-TRIM  | series C + L_M   |    150 ohm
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
their extracted netlists (Magic, capacitance only, marked C). The bias
block and the trim stay on schematic transistors, and the wiring between
blocks is the top level's estimate, so the sign-off tool calls each row
"met on the schematic". Every figure in this section comes from the CI run
of commit ac6fefb (`.ci/run` on a clean clone with an empty HOME,
2026-12-21), in which `signoff run signoff/riolt.toml` and `signoff run
signoff/riolt_core.toml` both ended SIGNOFF PASS, except the rows on
schematic transistors, whose run is named with them. The Margin column
gives the worst figure against its limit, with the distance as a share of
the limit.

| Row | Limit | Worst | Margin | Where | Status |
|---|---|---|---|---|---|
| lock_typical: phase error p-p at 24.0 GHz | at most 10 deg | 1.20 deg | 8.80 deg (88 %) | tt | met, C |
| lock_band: unlocked points of 23.7 to 24.3 GHz, one code a corner and temperature | 0 | 0 | met at all six points | every corner, -40 and 85 C | met, C |
| lock_width: enhancement on, nominal code | at least 7 % | 11.42 % | 4.42 % (63 %) | tt | met, C |
| enhancement_ratio: width off over on | at most 0.667 | 0.219 | 0.45 (67 %) | tt | met, C |
| fundamental_rejection: P(3f) - P(f) per side | at least 20 dB | 43.7 dB | 23.7 dB | slow, -40 C | met, C |
| output_amplitude: 3f per side into 150 ohm | at least 250 mV | 284.5 mV | 34.5 mV (14 %) | slow, -40 C | met, C |
| startup: free-running output per side 30 ns after a 10 ns ramp | at least 100 mV | 159.8 mV | 59.8 mV (60 %) | slow, 1.14 V, 85 C | met, C |
| mismatch_lock_time: 10 fixed-seed samples, code 01 | at most 10 ns | 1.5 ns | 8.5 ns (85 %) | tt, sample 1 | met, C |
| supply_power: locked at 24.0 GHz, 1.2 V, 27 C | at most 30 mW | 14.77 mW | 15.2 mW (51 %) | tt | met, C |
| vce_peak: any npn13G2 at 1.26 V | at most 1.5 V | 1.435 V | 65 mV (4.3 %) | fast, -40 C | met, C |
| hrr2_mismatch (stretch): P(3f) - P(2f) per side, code 01 | at least 30 dB | 39.3 dB | 9.3 dB | tt, sample 4 | met, C |
| bias_slow_ramp: reference after a 10 ms ramp | at least 30 uA | 35.1 uA | 5.1 uA (17 %) | slow, -40 C | met, schematic |
| bias_phase_margin: reference loop | at least 60 deg | 91.2 deg | 31.2 deg (52 %) | tt, -40 C | met, schematic |
| model_lock_width (stretch), goal model_agreement: within 15 % of lock_width | 15 % | 12.67 %, 11.0 % apart | 4.0 % | tt | met, C |
| transformer_peak: A to B transfer peak at rest | 15.2 to 16.8 GHz | 15.47 and 16.49 GHz | 0.27 and 0.31 GHz | slow and fast (15.95 tt) | met, C |
| transformer_phase: against v(B) = -v(A) at 16 GHz | within 30 deg | -12.7 deg | 17.3 deg | slow | met, C |
| transformer_modes: distance from 8, 24, 32 GHz | at least 10 % | 31.1 % | 21.1 % | slow | met, C |
| transformer_driven_phase: 2f at B against -2f at A, both pairs at 0 dBm | within 30 deg | -5.4 deg | 24.6 deg | fast | met, C |
| pairs_peak_current: unit driven at 0 dBm | at most 3 mA | 1.29 mA | 1.71 mA (57 %) | fast | met, C |
| pairs_enhancement: 3f injection current on over off | at least 1.6 | 3.46 | 1.86 (116 %) | fast | met, C |
| saturation: base-collector forward bias, band runs of one code | at most 0.5 V | 0.479 V | 21 mV (4.2 %) | fast, -40 C, oscillator unit while lock is acquired | met, C |
| band_edges_low_power: 23.7 and 24.3 GHz at -3 dBm, band's code | 0 | 0 | met at all six points | every corner, -40 and 85 C | met, C |
| trim_q: switched trim capacitance at 24 GHz | at least 30 | 43.5 | 13.5 (45 %) | slow | met, schematic |
| bias_headroom: supply less highest bias node | at least 0.15 V | 0.161 V | 11 mV (7 %) | slow, -40 C | met, C |
| bias_flat_phase_margin: flat current loop | at least 60 deg | 85.4 deg | 25.4 deg (42 %) | fast, 85 C | met, schematic |
| bias_flat_ramp: flat generator's Vbe/R current after a 10 ms ramp | at least 20 uA | 26.1 uA | 6.1 uA (30 %) | slow, 85 C | met, schematic |
| servo_phase_margin: oscillator current servo at rest | at least 60 deg | 68.0 deg | 8.0 deg (13 %) | fast, -40 C | met, C |
| servo_slow_ramp: servo error after a 10 ms ramp | at most 10 % | 5.1 % | 4.9 % | fast, 85 C | met, C |
| bias_ring: reference ring after a supply step | at most 1 % | 0 % | 1 % | every corner | met, schematic |

The specification takes the lock time in mismatch on schematic transistors.
The locked row above runs it on the extracted HBT blocks, and
`signoff/riolt_schematic.toml` runs it again with every block on its
schematic, in two project rows, at typical and at the slow corner (1.14 V,
-40 and 85 C). There each sample picks its own code from a free-running count,
as the host would, and locks at 24.0 GHz. The drawn blocks' schematics hold
none of their own wiring, because LVS refuses wire loads there, so `make
schematic` splices each one's wire loads into a copy of its schematic. The
loads come from Magic's capacitance extraction of the block (`make wires`,
layout/wire_loads.py), are committed in design/wires, and a rebuilt check of
the same configuration holds them to the present layout. The figures below
come from `signoff sim signoff/riolt_schematic.toml sample_lock` on commit
b0a434f, and the CI runs of commits ddd4163 and 6e528a1 gave the same.

| Row | Limit | Worst | Margin | Where | Status |
|---|---|---|---|---|---|
| schematic_lock_time: 10 fixed-seed samples, each on its own code | at most 10 ns | 1.50 ns | 8.50 ns (85 %) | tt, sample 7 | met, schematic with wire loads |
| schematic_lock_time_slow: the same at 1.14 V | at most 10 ns | 1.625 ns | 8.375 ns (84 %) | slow, -40 C, samples 4, 8 and 9 | met, schematic with wire loads |

Every sample locks, in 0.625 to 1.50 ns at typical (codes 01 and 10), 0.625
to 1.625 ns at slow and -40 C and 0.25 to 0.875 ns at slow and 85 C (code 00
at both). With the wire loads the schematic tripler free-runs within 0.1 %
of the extracted blocks at typical and 1.5 to 1.6 % below them at slow,
because the kit scales cparasitic by 1.1 at the cap corner wcs while Magic's
extracted capacitors do not move with the corner. That comes from the same
bench without mismatch, on these schematics and on the extracted blocks in
a scratch configuration, at tt and at slow, -40 and 85 C, on commit b0a434f.
With cparasitic held at 1.0, the schematic at slow and -40 C came within
0.4 % of the extracted blocks.

The band rows run at -40 and 85 C at each corner's process and supply. The
band bench takes its code from one free-running run that steps TRIM through
00, 01, 11 and 10, locks the seven grid points at 0 dBm with the code nearest
24.0 GHz, and locks the two band edges again at -3 dBm with the same code; if
a point fails it tries the next code. The codes and free-running
frequencies of the same run are in the next table.

| Corner | 00 | 01 | 10 | 11 | Code used | Offset from 24.0 GHz | Unlocked at 0 dBm | Edges unlocked at -3 dBm |
|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, -40 C | 25.24 | 24.56 | 23.84 | 23.25 GHz | 10 | -0.65 % | 0 | 0 |
| tt, 1.2 V, 85 C | 24.91 | 24.22 | 23.56 | 22.96 GHz | 01 | +0.89 % | 0 | 0 |
| slow, 1.14 V, -40 C | 24.47 | 23.72 | 23.02 | 22.39 GHz | 01 | -1.15 % | 0 | 0 |
| slow, 1.14 V, 85 C | 24.18 | 23.43 | 22.73 | 22.10 GHz | 00 | +0.75 % | 0 | 0 |
| fast, 1.26 V, -40 C | 26.13 | 25.40 | 24.77 | 24.11 GHz | 11 | +0.45 % | 0 | 0 |
| fast, 1.26 V, 85 C | 25.72 | 25.09 | 24.45 | 23.88 GHz | 11 | -0.49 % | 0 | 0 |

Every point of the grid locks at every corner and both temperature ends,
and both band edges lock at -3 dBm there, with the first code tried. The
lockrange bench gives a lock from 22.95 to 25.73 GHz at typical with
enhancement on and from 24.02 to 24.63 GHz with it off (same run). The
highest base-collector forward bias, 0.479 V, comes in an oscillator unit
2 to 2.5 ns after the reference arrives at fast and -40 C, when the tank
overshoots its settled swing while lock is acquired. The lock width at
-3 dBm and its growth to 0 dBm miss the architecture's targets (section 5).

The design behind these figures (doc/failures.rst, section 10): the
oscillator's and buffer's replicas take a flat current (a Vbe/R current
added to a copy of the delta-Vbe current), the buffer adds a PTAT share, a
servo holds the oscillator's average current at a ratio of the flat current,
and each pair's driven current is set from a PTAT rest current by an
emitter resistor bypassed at 8 and 16 GHz (150 ohm under the push-push
pair's joined unit resistors, 100 ohm at the cold end of L_S for the
injection pair, which is driven fully through 150 fF). The buffer drives the
output through L_M of 620 pH, so its collector sees about 42 ohm and needs
less swing for the same output, the oscillator's base coupling is 37 fF, and
the trim steps are about 3 %.

The four drawn blocks pass DRC with no error and match their schematics in
LVS, and each block's own row runs on Magic's RC extraction at -40 and 85 C
at each corner, so the wire resistance is in those figures
(`signoff run signoff/riolt_core.toml` in the same CI run).

| Block | Row | Limit | Worst, RC extraction | Area |
|---|---|---|---|---|
| riolt_pushpush | pushpush_peak_current: unit peak at 0 dBm | at most 3 mA | 1.89 mA, fast | 8551 um2 |
| riolt_inject | inject_peak_current: unit peak at 0 dBm | at most 3 mA | 0.80 mA, fast | 5630 um2 |
| riolt_osc | osc_swing: free-running tank swing per side, with its servo | at least 50 mV | 479.5 mV, tt, 85 C | 6294 um2 |
| riolt_buffer | buffer_output: per side into 150 ohm at 23.7 and 24.3 GHz | at least 250 mV | 258.9 mV, slow, -40 C | 21504 um2 |

Each block is simulated alone there, with the coils and the bias that it
needs on schematic, at the drawn core's three corners (tt; ss at 1.14 V;
ff at 1.26 V), each at -40 and 85 C. The three planted layout faults were
caught: one unit strapped to the other side's collector (LVS), a unit
swapped in the interleave and a base resistor moved 1.5 um off its mirror
place (both by the centroid test).

`make rccheck` (outside CI) runs lock24 at typical, band at slow and 85 C
and each block's own bench at slow on both extractions of the same layout
and writes doc/rc_check.csv. Its run on commit 5c1a4c1, whose circuit and
layout are those of the CI run above, moved every figure by less than 3 %
except three, which stand on the pending list as rc_check.

| Bench | Figure | Capacitance only | RC | Move |
|---|---|---|---|---|
| lock24, tt | amplitude | 378.9 mV | 366.4 mV | -3.28 % |
| lock24, tt | phase error p-p | 1.20 deg | 1.26 deg | +5.3 % |
| band, slow, 85 C | amplitude | 286.7 mV | 277.0 mV | -3.38 % |

Part of each amplitude move is not wiring: Magic puts about 7.5/w ohm (w in
um) on each rppd head, where the kit's model, flagged as extracted, takes off
4.5/w, so every rppd reads about 6/w ohm higher on RC than on capacitance.
Each block's own bench moves by less than 3 % (at most -2.5 %, core_inject's
3f current), so the amplitude's move comes from the blocks together. The
phase error is a small figure, and its move is 0.06 degrees. `make
crossings` and `make lockpower` (outside CI) were run on this circuit
(sections 5 and 6).

The project's own list of open items, `signoff/pending`, which CI prints,
holds rows that no sign-off check judges: assembled_core (the bias, the
trim and the wiring between blocks are not drawn), lock_width_low_power and
lock_growth (section 5), model_corners (the model at slow and away from
0 dBm), output_spread (2.3 to 2.5 : 1 against about 1.3 : 1), output_margin
and vce_margin (the aims of 300 mV and 1.4 V), rc_check (above),
crossing_saturation (section 6) and cpu_budget (section 8). The datasheet, section 12, describes each.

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
Magic's RC extraction of the drawn blocks (`signoff run
signoff/riolt_core.toml` on commit 6b01f9e for the push-push pair's and the
injection pair's emitter resistors, which changed; earlier runs of the same
drawing for the rest, whose paths are unchanged), is in the next table. Each figure
holds the rppd head's contact (about 7.5/w ohm a head, w in um), which is
part of the resistor and is given apart where it dominates. Magic puts no
resistance on the wire into an npn13G2, so the short strap from each unit to
its stack is estimated from the geometry (about 0.1 ohm).

| Block | Path | Resistance | Share of the resistor fed |
|---|---|---|---|
| riolt_pushpush | each emitter to its 20 ohm resistor | 0.98 to 1.03 ohm, of which about 0.7 ohm a head is contact, so 0.3 ohm of wiring | 1.5 % |
| riolt_pushpush | node EP (the joined 20 ohm resistors) to the 150 ohm emitter resistor and its 2 pF bypass, and the resistor's ground end to VSS | 0.74 to 0.80 ohm from the EP label to each 20 ohm head (about 0.75 ohm of it contact), 1.90 ohm to the 150 ohm head and 0.94 ohm to the bypass, and 1.66 ohm to VSS, almost all of the last two heads' contact (1.9 ohm a head) | about 1 % of 150 ohm |
| riolt_inject | the four emitters to C_B and to the damping branch (node B) | 0.54 ohm, equal on both sides | not a resistor |
| riolt_inject | node FS to its 100 ohm emitter resistor and to its 2 pF bypass, and the resistor's ground end to VSS | 2.86, 0.03 and 2.39 ohm, of which about 1.9 ohm a head is contact | about 1.4 % |
| riolt_osc | emitter node EO to the 75 ohm emitter resistor, and its ground end to VSS | 1.78 and 1.76 ohm, almost all of it the heads' contact (about 1.9 ohm a head) | under 1 % of wiring |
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

The next table compares the model with the transistors at 0 dBm, both from
`make lockpower` (transistors on the sources of commit 5c1a4c1, the model
sweep on commit dc9a3f1, which adds -3 dBm to it; the circuit of section 3,
extracted HBT blocks, C).

| Corner | Model at 0 dBm, EN = 1 | Transistors at 0 dBm, EN = 1 | Model against transistors |
|---|---|---|---|
| tt | 12.67 % | 11.42 % | +11.0 % |
| slow | 15.91 % | 13.75 % | +15.7 % |
| fast | 10.16 % | 9.69 % | +4.9 % |

The goal model_agreement (within 15 % at tt) is met, and the model stays
within 15 % at fast but not at slow, where it is 15.7 % wide of the
transistors. That stands on the pending list as model_corners. The model
bench fits the 16 GHz mode as a band-pass over 12 to 21 GHz, because the
loaded network at rest is too broad for a -3 dB width (Q about 1.2).

`make lockpower` (outside CI) sweeps the model's lock range from -10 to
+6 dBm at the three corners in both EN states, runs the transistors' lock
range at -3, 0 and +3 dBm at every corner, and writes `doc/lock_power.csv`,
`doc/lock_power_check.csv` and the model cards
`model/riolt_ilft_{tt,slow,fast}.model`. The transistors' lock width with
enhancement on, from the same run, is in the next table.

| Corner | -3 dBm | 0 dBm | +3 dBm | Growth from -3 to 0 dBm |
|---|---|---|---|---|
| tt | 7.05 % | 11.42 % | 17.33 % | 1.62 |
| slow | 8.76 % | 13.75 % | 20.73 % | 1.57 |
| fast | 5.63 % | 9.69 % | 14.83 % | 1.72 |

The lock width at -3 dBm misses 7.2 % at typical and fast, and the growth
from -3 to 0 dBm misses 1.25 at every corner, although both band edges lock
at -3 dBm at every corner and both temperature ends (section 3). Both stand
on the pending list (lock_width_low_power, lock_growth). These runs are at
27 C. At 85 C, on the circuit before the oscillator's base coupling went from
40 to 37 fF, the lock width at -3 dBm was 6.11 % at typical, 5.63 % at fast
and 6.89 % at slow (`signoff sim` of the lockrange bench at -3 dBm).

The planted fault reversed_winding winds the transformer's source coil the
other way. The row transformer_phase catches it (177 degrees at tt), and in
a patched copy the model bench's EN = 1 mixed term moved from 2.96 times the
pair's own term at 175 degrees to 1.00 times at -30 degrees, and the model's
lock width from 7.19 % to 4.85 % (`signoff sim` at tt, on commit f114a37).

## 6. Crossings

`make crossings` runs each block's shortest bench and the band bench, which
holds the saturation row and the band edges at -3 dBm, at the crossings of
the ranges (`crossings/riolt_crossings.toml`, outside CI), runs the band
edges in five mismatch samples at slow and fast, each sample on its own code
(`crossings/riolt_edges_mismatch.toml`), and writes `doc/crossings.csv`.
Its run on commit 5c1a4c1 (2026-12-21, extracted HBT blocks, capacitance
only, bias and trim on schematic transistors) locked every band point and
both band edges at -3 dBm at every crossing and both temperature ends, and
both band edges at 0 and -3 dBm in all ten mismatch samples. It missed the
rows below, which stand on the pending list as crossing_saturation.

| Crossing | Bench | Row | Limit | Figure |
|---|---|---|---|---|
| fast process, 1.14 V, -40 C | band | saturation | at most 0.5 V | 0.539 V, oscillator unit while lock is acquired |
| res and cap at wcs, hbt at bcs, 1.2 V, -40 C | band | saturation | at most 0.5 V | 0.506 V, buffer |

Every other row that those benches hold was met at every crossing. The
forward bias was 0.485 V at most at the other crossings (typical, 1.14 V,
-40 C). The design bench osc_free stopped at every crossing in that run,
because it read the oscillator's emitter node by its old internal name; it
was mended and run again alone on commit ac31f32, and its figures replaced
its rows: the free-running tank swing was 82 mV at least (slow process,
1.14 V, 85 C). The drawn core's buffer_drive gave 283.6 mV at least (slow
process, 1.14 V, 85 C), with no row of its own there.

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
make check      # layout, wire loads, model, unit tests, then signoff run on each configuration in signoff/
```

Outside CI, `make crossings`, `make lockpower`, `make rccheck`, `make plots`
and `make cputable` remake the tables and plots of the datasheet, each named
in the file that it writes.

After a change to the layout, `make wires` writes the drawn blocks' wire
loads again under build/wires, and they are copied to design/wires, which
the rebuilt check of signoff/riolt_schematic.toml compares with them.

`make check` is what `.ci/run` calls. `signoff run` ends with one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands on the pending list, `signoff/pending`, which the check prints first.

## 8. Runs and CPU time

Runs are counted, never timed, so the CI budget follows from this table. The
run counts are those of the CI run of section 3 (commit ac6fefb), read from
the decks that it left, except sample_lock's (below the table). The CPU time of a run was measured by `make
cputable` (doc/cpu_table.py, which writes doc/cpu_table.csv) on 2026-12-21,
on the sources of commit f9b532a, whose circuit and layout are those of the
CI run, with extracted blocks, at the corner the file names for each bench.
lock24, band, lockrange, startup and locktime were measured again alone on
an idle machine, because their first runs shared the machine with `make
crossings`, which raised the CPU time of a run of band by 1.46 times
(54.6 s against 37.3 s) and of lock24 by 1.38 times (57.6 s against
41.6 s), while lockrange, startup and locktime read within 2 % or lower
then. A run of a command bench is one of its
ngspice decks; most of the model bench's runs are of the model itself. The
band bench tries a second code only where a point does not lock, which it
did not need in the CI run.

No more simulators run at once than the machine has cores. The band,
stress, lockrange and model benches each run up to RIOLT_JOBS simulators of
their own (4, or the number of cores where it is fewer), so `make check`
gives `signoff run signoff/riolt.toml` only cores / RIOLT_JOBS jobs (2 on
8 cores), and the other two configurations, whose benches run one simulator
each, a job a core. The CI runs named below, up to that of commit ddd4163,
gave signoff its default jobs and ran more simulators than cores. In the
CI run of commit 6e528a1 a count of the ngspice processes every 10 s never
found more than 8.

| Bench | Where in CI | ngspice runs in CI | CPU a run (s) | Estimated CPU in CI (min) |
|---|---|---|---|---|
| lock24 | tt | 1 | 41.6 | 0.7 |
| band | every corner, -40 and 85 C | 60 | 37.3 | 37.3 |
| lockrange | tt | 33 | 39.2 | 21.6 |
| startup | slow at -40 and 85 C | 2 | 121.0 | 4.0 |
| locktime | tt, 10 samples | 10 | 91.1 | 15.2 |
| stress | every corner at 1.26 V, -40 and 85 C | 48 | 25.2 | 20.2 |
| xfmr_ac | every corner | 3 | 4.2 | 0.2 |
| pairs_driven | every corner | 3 | 101.4 | 5.1 |
| trim_q | every corner | 3 | 1.5 | 0.1 |
| bias_dc | slow at -40 and 85 C | 2 | 2.2 | 0.1 |
| bias_ramp | every corner at -40 and 85 C | 6 | 4.8 | 0.5 |
| bias_loop | every corner at -40 and 85 C | 6 | 1.3 | 0.1 |
| bias_step | every corner | 3 | 3.3 | 0.2 |
| servo_loop | every corner at -40 and 85 C | 6 | 2.5 | 0.2 |
| servo_ramp | every corner at -40 and 85 C | 6 | 7.1 | 0.7 |
| model | tt | 92 | 2.7 | 4.1 |
| fault bias_startup_gate (bias_ramp) | every corner at -40 and 85 C | 6 | 4.8 | 0.5 |
| fault reversed_winding (xfmr_ac) | every corner | 3 | 4.2 | 0.2 |
| core_pushpush (riolt_core, RC) | the drawn core's three corners | 3 | 23.4 | 1.2 |
| core_inject (riolt_core, RC) | the drawn core's three corners | 3 | 15.8 | 0.8 |
| core_osc (riolt_core, RC) | the drawn core's three corners, -40 and 85 C | 6 | 32.9 | 3.3 |
| buffer_drive (riolt_core, RC) | the drawn core's three corners, -40 and 85 C | 6 | 21.5 | 2.1 |
| sample_lock (riolt_schematic, schematic) | tt, and slow at -40 and 85 C, 10 samples each | 60 | 27.2 | 27.2 |
| all benches | | 371 | | 145.5 |

The CI run of commit ac6fefb (`.ci/run` on a clean clone with an empty HOME,
2026-12-21) took 22.3 minutes on 8 cores and 114.8 CPU minutes (114.2 user,
0.6 system), pip, layout, model, DRC, LVS, extraction, faults and unit tests
included, while `make crossings` ran on the same machine. The table
estimated 118.3 CPU minutes then. The CI run of commit d063ce5, whose circuit
and benches are the same, took 25.0 minutes and 178.5 CPU minutes (177.5
user, 1.0 system) on an otherwise idle machine, over the 150 CPU minutes of
the budget. The cause of a spread from 114.8 to 178.5 CPU minutes over runs
of one circuit is not found, so the budget stands on the pending list as
cpu_budget. Neither run held signoff/riolt_schematic.toml, whose bench
sample_lock adds 60 runs (a count and a lock run for each of 30 samples,
from the decks of the run of section 3 on commit b0a434f). Its CPU a run
was measured twice by `make cputable` on the sources of commit b0a434f on
an idle machine, 25.5 and 27.2 s, and the table keeps the second, so it now
estimates 145.5 CPU minutes. The CI run of commit ddd4163 (`.ci/run` on a clean
clone with an empty HOME, 2026-12-22), in which all three configurations
ended SIGNOFF PASS, took 21.1 minutes on 8 cores and 150.8 CPU minutes
(149.7 user, 1.1 system) on an otherwise idle machine, 0.8 minutes over the
budget. The CI run of commit 6e528a1 (`.ci/run` on a clean
clone with an empty HOME, 2026-12-22), the first with no more simulators
than cores and with the same figures, took 27.3 minutes on 8 cores and
125.0 CPU minutes (124.1 user, 1.0 system) on an otherwise idle machine,
with all three configurations at SIGNOFF PASS. One run does not show that
the earlier spread is gone, so cpu_budget stays on the pending list. The per-run figures
include the extraction of the drawn blocks that each `signoff sim` makes, so
the estimate of a bench with few runs is high. The design benches osc_free,
tank_noise, the crossings, `make lockpower` and `make rccheck` are not run by
CI.

## 9. Repository

| Folder | Contents |
|---|---|
| design/ | one block a file, the coils and the top level (riolt.spice), and in design/wires the drawn blocks' wire loads for schematic runs |
| layout/ | the layout script of the four HBT blocks, and the script that takes their wire loads from the extraction |
| bench/ | ngspice testbenches, with top.inc holding the sources and loads of the whole core |
| riolt/ | the measurement package (lock, lock time, harmonics, power, the command benches, the model's fits) |
| model/ | the Verilog-A model and its fitted cards at three corners |
| tests/ | unit tests, the centroid test, inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners, run by make crossings |
| lockpower/ | the configuration of the lock range against input power, run by make lockpower |
| doc/ | datasheet and its plots, design review, design failures, the crossings, lock range, RC comparison and CPU tables with their generators |
