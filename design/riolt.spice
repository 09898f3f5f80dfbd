* ==============================================================================
* riolt.spice -- Riolt 24 GHz tripler, top level
* ==============================================================================

.subckt riolt VDD VSS INP INN OUTP OUTN EN TRIM1 TRIM0

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias      VDD VSS EN VBPP VBINJ VBOSC VBBUF EO        riolt_bias
xpushpush  INP INN A FA VBPP VDD VSS                   riolt_pushpush
xinject    INP INN TP TN B FS VBINJ VSS                riolt_inject
xosc       TP TN TF VBOSC EO VDD VSS                   riolt_osc
xtrim      TP TN TRIM1 TRIM0 VDD VSS                   riolt_trim
xbuffer    TP TN CP CN FB OUTP OUTN VBBUF VDD VSS      riolt_buffer

* ------------------------------------------------------------------------------
* Coils and transformer
* ------------------------------------------------------------------------------
xtank      TP TN TF                                    riolt_tank_coil
xxfmr      A FA B FS                                   riolt_transformer
xoutcoils  CP CN FB OUTP OUTN VSS                      riolt_output_coils

* ------------------------------------------------------------------------------
* Wiring between blocks
* ------------------------------------------------------------------------------
xwire      TP TN A B INP INN CP CN VSS                 riolt_wiring

.ends riolt

* ------------------------------------------------------------------------------
* Wiring between blocks, estimated
* ------------------------------------------------------------------------------
* These loads stay in the top level until the assembled core is drawn and
* extracted, because no block's own extraction covers the wire that joins
* them. Block benches instantiate this subcircuit rather than copy its values.
.subckt riolt_wiring TP TN A B INP INN CP CN VSS
xwtp       TP   VSS  cparasitic c=15f
xwtn       TN   VSS  cparasitic c=15f
xwa        A    VSS  cparasitic c=8f
xwb        B    VSS  cparasitic c=8f
xwinp      INP  VSS  cparasitic c=10f
xwinn      INN  VSS  cparasitic c=10f
xwcp       CP   VSS  cparasitic c=5f
xwcn       CN   VSS  cparasitic c=5f
.ends riolt_wiring
