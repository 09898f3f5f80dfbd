* ==============================================================================
* coils.spice -- lumped coils and 16 GHz transformer
* ==============================================================================
* Each coil is an inductor with the series resistance that gives Q = 10 at its
* operating frequency (R = 2 pi f L / Q). The coils lie outside the drawn core.

* ------------------------------------------------------------------------------
* Tank coil L_T, centre-tapped, 24 GHz
* ------------------------------------------------------------------------------
.subckt riolt_tank_coil TP TN TF
.param l_half = 236p    $ re-centred from 250 pH for the larger trim legs
.param r_half = {2 * 3.14159265 * 24e9 * l_half / 10}
LTP  TP   TPR  {l_half}
RTP  TPR  TF   {r_half}
LTN  TN   TNR  {l_half}
RTN  TNR  TF   {r_half}
.ends riolt_tank_coil

* ------------------------------------------------------------------------------
* Transformer L_D / L_S, 16 GHz
* ------------------------------------------------------------------------------
* The dot of L_D is at node A and the dot of L_S at its cold end FS, so that
* the 16 GHz mode of the tuned pair carries v(B) = -v(A).
.subckt riolt_transformer A FA B FS
.param l_drive  = 600p
.param l_source = 600p
.param k_ds     = 0.8
.param r_drive  = {2 * 3.14159265 * 16e9 * l_drive / 10}
.param r_source = {2 * 3.14159265 * 16e9 * l_source / 10}
LD   A    ADR  {l_drive}
RD   ADR  FA   {r_drive}
LS   FS   BSR  {l_source}
RS   BSR  B    {r_source}
KDS  LD   LS   {k_ds}
.ends riolt_transformer

* ------------------------------------------------------------------------------
* Buffer coils L_O and L_M, 24 GHz
* ------------------------------------------------------------------------------
* L_O and L_M are each one centre-tapped coil, tapped at FB and at ground. The
* halves couple by k, so a side sees l_load (l_match) in the differential mode
* and a third of it in the common mode, which shorts the common-mode 16 GHz
* tone that the tank passes on. k = 0.5 is an estimate for a two-turn
* symmetric coil, not a field solution.
.subckt riolt_output_coils CP CN FB OUTP OUTN VSS
.param l_load  = 800p
.param l_match = 620p    $ about 42 ohm at the collector with the 88 fF series cap
.param k_load  = 0.5
.param k_match = 0.5
.param r_load  = {2 * 3.14159265 * 24e9 * l_load / 10}
.param r_match = {2 * 3.14159265 * 24e9 * l_match / 10}

* L_O, dot of LON at the tap so that the halves aid differentially
LOP  CP    CPR   {l_load / (1 + k_load)}
ROP  CPR   FB    {r_load}
LON  FB    CNR   {l_load / (1 + k_load)}
RON  CNR   CN    {r_load}
KO   LOP   LON   {k_load}

* L_M
LMP  OUTP  OPR   {l_match / (1 + k_match)}
RMP  OPR   VSS   {r_match}
LMN  VSS   ONR   {l_match / (1 + k_match)}
RMN  ONR   OUTN  {r_match}
KM   LMP   LMN   {k_match}
.ends riolt_output_coils
