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
| TRIM1, TRIM0 | input, CMOS | band trim code, 00 highest frequency, 01 nominal, each step about -2.7 % |

## 3. Results

The table below holds every row of the specification and of the project's own
configuration, each at its worst corner. Every figure comes from one run of
`.ci/run` on a clean clone on 2026-12-20 (`signoff run signoff/riolt.toml`,
SIGNOFF OPEN), on schematic transistors with estimated wire loads. No figure
is from an extracted layout yet, because the core is not drawn.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| lock_typical: phase error p-p at 24.0 GHz | at most 10 deg | 0.14 deg | tt | met, schematic |
| lock_band: unlocked points of 23.7 to 24.3 GHz, one code a corner | 0 | 0 | tt, slow, fast | met, schematic |
| lock_width: enhancement on, nominal code | at least 7 % | 10.86 % | tt | met, schematic |
| enhancement_ratio: width off over on | at most 0.667 | 0.202 (off 2.19 %) | tt | met, schematic |
| fundamental_rejection: P(3f) - P(f) per side | at least 20 dB | 42.3 dB | slow | met, schematic |
| output_amplitude: 3f per side into 150 ohm | at least 250 mV | 275 mV | slow | met, schematic |
| startup: free-running output per side after a 10 ns ramp | at least 100 mV | 155 mV | slow, 1.14 V, 85 C | met, schematic |
| mismatch_lock_time: 10 fixed-seed samples | at most 10 ns | 1.13 ns | tt, sample 1 | met, schematic |
| supply_power: locked at 24.0 GHz, 1.2 V, 27 C | at most 30 mW | 10.56 mW | tt | met, schematic |
| vce_peak: any npn13G2 at 1.26 V | below 1.5 V | 1.443 V | fast, -40 C | met, schematic |
| hrr2_mismatch (stretch): P(3f) - P(2f) per side | at least 30 dB | 26.6 dB | tt, sample 8 | missed, pending |
| model_lock_width (stretch), goal model_agreement | within 15 % | none | | not built, pending |
| transformer_peak: A to B transfer peak | 15.2 to 16.8 GHz | 16.79 GHz (15.27 at slow) | fast | met, schematic |
| transformer_phase: against v(B) = -v(A) at 16 GHz | within 30 deg | -27.4 deg | slow | met, schematic |
| transformer_modes: distance from 8, 24, 32 GHz | at least 10 % | 30 % | fast | met, schematic |
| pairs_peak_current: unit driven at 0 dBm | at most 3 mA | 0.92 mA | slow | met, schematic |
| pairs_enhancement: 3f injection current on over off | at least 1.6 | 2.74 | slow | met, schematic |
| trim_q: switched trim capacitance at 24 GHz | at least 30 | 45.5 | slow | met, schematic |
| bias_headroom: supply less highest bias node | at least 0.15 V | 0.187 V | slow, -40 C | met, schematic |
| bias_slow_ramp: reference after a 10 ms ramp | at least 30 uA | 35.1 uA | slow, -40 C | met, schematic |
| bias_phase_margin: reference loop | at least 60 deg | 91.4 deg | tt | met, schematic |
| bias_ring: reference ring after a supply step | at most 1 % | 0 % | every corner | met, schematic |

The band bench measures the free-running frequency of every trim code, takes
the code nearest 24.0 GHz and locks over the grid with it. The codes and
frequencies it printed in the same run are in the next table. Each offset plus
1.25 % (2.6 % at most) stays inside the 5.4 % half-width that the lockrange
bench measured at typical on code 01, and every grid point locked.

| Corner | 00 | 01 | 10 | 11 | Code used | Offset from 24.0 GHz |
|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 25.02 | 24.35 | 23.68 | 23.11 GHz | 10 | -1.35 % |
| slow, 1.14 V, -40 C | 24.06 | 23.38 | 22.69 | 22.12 GHz | 00 | +0.25 % |
| fast, 1.26 V, 85 C | 25.96 | 25.36 | 24.74 | 24.20 GHz | 11 | +0.85 % |

With enhancement on, the core locks from 22.87 to 25.49 GHz at typical on
code 01, and with it off from 24.01 to 24.54 GHz (lockrange bench, same run).
The lockrange bench bisects each edge in 7 steps within 20 % of the
free-running frequency, wider than the 12 % of the plan, because an earlier
design locked beyond 12 % and the search then reported the bracket instead of
the edge.
The locktime bench locked every mismatch sample within 1.13 ns of the input,
and the startup bench read a reference current of 36.7 uA at -40 C and
50.9 uA at 85 C, 30 ns after the ramp at slow and 1.14 V.

## 4. Set-up

The project needs these tools on the machine: ngspice, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3.11 with `venv`, and `signoff`, the sign-off command. The
Python packages (NumPy, spicelib, Matplotlib, pytest) are installed into
`build/venv` by the Makefile.

Two commands set the project up and use it:

```
make lock24     # main job: locked at 24.0 GHz at the typical corner, prints its figures
make check      # unit tests, then signoff run on each configuration in signoff/
```

`make check` is what `.ci/run` calls. `signoff run` ends with one verdict line,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands on the pending list, `signoff/pending`, which the check prints first.

## 5. Runs and CPU time

Runs are counted, never timed, so the CI budget follows from this table. The
run counts are those of the CI run of section 3. The CPU time of a run was
measured once, by `make cputable` (doc/cpu_table.py, which writes
doc/cpu_table.csv) on 2026-12-20, at the corner the file names for each bench.
A run of a command bench is one of its ngspice decks, and the free-running
runs of band and stress are shorter than their locked ones. That CI run took
15.7 minutes on 8 cores and 114 CPU minutes, pip and unit tests included.

| Bench | Where in CI | ngspice runs in CI | CPU a run (s) | Estimated CPU in CI (min) |
|---|---|---|---|---|
| lock24 | tt | 1 | 42.6 | 0.7 |
| band | tt, slow, fast | 33 | 36.6 | 20.1 |
| lockrange | tt | 33 | 42.5 | 23.4 |
| startup | slow at -40 and 85 C | 2 | 73.5 | 2.5 |
| locktime | tt, 10 samples | 10 | 47.3 | 7.9 |
| stress | every corner at 1.26 V, -40 and 85 C | 66 | 32.7 | 36.0 |
| xfmr_ac | every corner | 3 | 3.6 | 0.2 |
| pairs_driven | every corner | 3 | 30.1 | 1.5 |
| trim_q | every corner | 3 | 2.2 | 0.1 |
| bias_dc | slow at -40 and 85 C | 2 | 3.0 | 0.1 |
| bias_ramp | slow at -40 and 85 C | 2 | 4.4 | 0.1 |
| bias_loop | every corner | 3 | 2.1 | 0.1 |
| bias_step | every corner | 3 | 3.2 | 0.2 |
| all | | 164 | | 93 |

## 6. Repository

| Folder | Contents |
|---|---|
| design/ | one block a file, the coils and the top level (riolt.spice) |
| bench/ | ngspice testbenches, with top.inc holding the sources and loads of the whole core |
| riolt/ | the measurement package (lock, lock time, harmonics, power, the command benches) |
| tests/ | unit tests of the package and of the design rules, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and the CPU table generator |
