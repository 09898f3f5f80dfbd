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

RESULTS_TABLE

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

CPU_TABLE

## 6. Repository

| Folder | Contents |
|---|---|
| design/ | one block a file, the coils and the top level (riolt.spice) |
| bench/ | ngspice testbenches, with top.inc holding the sources and loads of the whole core |
| riolt/ | the measurement package (lock, lock time, harmonics, power, the command benches) |
| tests/ | unit tests of the package and of the design rules, inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures and the CPU table generator |
