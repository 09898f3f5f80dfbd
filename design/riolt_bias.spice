* ==============================================================================
* riolt_bias.spice -- PTAT reference, flat current and stage bias replicas
* ==============================================================================

* ------------------------------------------------------------------------------
* Mirror leg
* ------------------------------------------------------------------------------
* One sg13_lv PMOS at 1 um of width per uA, so every leg runs at the density of
* the reference pair. i is the leg current in uA at 27 C, typical. L = 1 um
* keeps a leg within 6 % of its ratio down to 0.2 V across it.
.subckt riolt_bias_leg D G S B i=10
.param w_leg   = {i * 1u}
.param fingers = {max(1, nint(i / 10))}
.param w_fin   = {w_leg / fingers}
xm  D  G  S  B  sg13_lv_pmos  w={w_leg}  l=1u  ng={fingers}
+   as={w_fin * 0.34u * (fingers / 2 + 1)}   ad={w_fin * 0.34u * (fingers + 1) / 2}
+   ps={2 * (w_fin + 0.34u) * (fingers / 2 + 1)}   pd={2 * (w_fin + 0.34u) * (fingers + 1) / 2}
.ends riolt_bias_leg

* ------------------------------------------------------------------------------
* Replica emitter resistor
* ------------------------------------------------------------------------------
* rppd of r ohms at typical, the two end contacts taken out of the length
.subckt riolt_bias_res A B BN r=100 w=1u
xr  A  B  BN  rppd  w={w}  l={(r - 70e-6 / w) * (w + 6n) / 260}
.ends riolt_bias_res

* ------------------------------------------------------------------------------
* Reference core
* ------------------------------------------------------------------------------
* The PMOS diode connection (GATE to DRAIN) and the flat loop's NMOS diode
* (FY to FYG) are made in riolt_bias below, so the loop testbench can open
* them on this same netlist.
.subckt riolt_bias_core VDD VSS VBBUF GATE DRAIN FLAT FY FYG

* ---- delta-Vbe core ----------------------------------------------------------
* Q1 is a diode under a mirror output and the PMOS diode sits on the Q2
* collector, because a Vsg stacked on a Vbe does not fit in 1.14 V at -40 C.
* At slow, -40 C the PMOS need 0.54 V, which leaves Q2 0.56 V of Vce.
xm1     QB     GATE  VDD  VDD  riolt_bias_leg  i=50
xm2     DRAIN  GATE  VDD  VDD  riolt_bias_leg  i=50
xq1     QB     QB    VSS  VSS  npn13G2

* eight units for VT ln 8
xq2a    DRAIN  QB    EQ2  VSS  npn13G2
xq2b    DRAIN  QB    EQ2  VSS  npn13G2
xq2c    DRAIN  QB    EQ2  VSS  npn13G2
xq2d    DRAIN  QB    EQ2  VSS  npn13G2
xq2e    DRAIN  QB    EQ2  VSS  npn13G2
xq2f    DRAIN  QB    EQ2  VSS  npn13G2
xq2g    DRAIN  QB    EQ2  VSS  npn13G2
xq2h    DRAIN  QB    EQ2  VSS  npn13G2

* 54.7 mV over 1.10 kohm, 50 uA at 27 C
xrdelta EQ2    VSS   VSS       rppd      w=1u   l=4u

* 1 pF each. QB is held against the M1 drain junction on a fast supply edge,
* which otherwise moves the reference by over 40 %.
xcgate  GATE   VDD             cap_cmim  w=26u  l=26u
xcqb    QB     VSS             cap_cmim  w=26u  l=26u

* ---- start-up ----------------------------------------------------------------
* The sense leg mirrors 16 % of the reference against a sink of about 3 uA.
* Below about a third of the nominal current SENSE falls, xkick drives QB and
* xkgate pulls the gate line down. Both must be strong, because the mirror
* gates hold about 12 pF and the oscillator has to see its bias within a few
* nanoseconds of a 10 ns supply ramp.
xleg    SENSE  GATE  VDD  VDD  riolt_bias_leg  i=8
xsink   SENSE  VDD   VSS  VSS  sg13_lv_nmos  w=0.15u  l=6.7u   ng=1
+       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u
xkick   QB     SENSE VDD  VDD  sg13_lv_pmos  w=2u     l=0.13u  ng=1
+       as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
xkinvp  KICK   SENSE VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1
+       as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u
xkinvn  KICK   SENSE VSS  VSS  sg13_lv_nmos  w=0.3u   l=0.13u  ng=1
+       as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u
xkgate  GATE   KICK  VSS  VSS  sg13_lv_nmos  w=1u     l=0.13u  ng=1
+       as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u

* About 1 uA is drained from QB, so leakage and ramp displacement currents
* cannot start the loop and the zero-current state holds until xkick acts.
xbleed  QB     VDD   VSS  VSS  sg13_lv_nmos  w=0.15u  l=20u  ng=1
+       as=0.051p  ad=0.051p  ps=0.98u  pd=0.98u

* ---- flat current ------------------------------------------------------------
* The loop holds FX at the Vbe of QX plus its emitter drop, so xmfx feeds the
* Vbe/R current of xrctat (about 30 uA at 27 C) and the delta-Vbe current
* that QP copies from Q1 (about 50 uA). The sum, 80 uA at 1 um per uA, rises
* by about 1700 ppm/K rather than staying flat, because the oscillator needs
* about 20 % more current at 85 C than at -40 C for the same swing.
xmfx    FX     FL0   VDD  VDD  riolt_bias_leg  i=80
xmfl0   FL0    FL0   VDD  VDD  riolt_bias_leg  i=40
xqp     FX     QB    VSS  VSS  npn13G2
xrctat  FX     VSS   VSS       riolt_bias_res  r=27k  w=0.5u

* QX shares a 20 uA reference leg with the NMOS diode xmfny, whose mirror
* xmfn (3 to 1) closes the loop. The 10 kohm emitter resistor cuts the loop
* gain to about 20 dB, because FL0 holds a pole near 100 MHz.
xqx     FY     FX     EQX  VSS  npn13G2
xrex    EQX    VSS    VSS       riolt_bias_res  r=10k  w=0.5u
xmfy    FY     GATE   VDD  VDD  riolt_bias_leg  i=20
xmfny   FY     FY     VSS  VSS  sg13_lv_nmos  w=1u  l=1u  ng=1
+       as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

xmfn    FL0    FYG    VSS  VSS  sg13_lv_nmos  w=3u  l=1u  ng=1
+       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u

* 8.3 pF, the largest single cmim, makes FX the dominant pole with over 80
* degrees of margin
xcfx    FX     VSS              cap_cmim  w=75u  l=75u

* FLAT is a copy outside the loop, so the mirror gates and the legs that hang
* on it (about 13 pF) do not load the loop. xmfn2 matches xmfn, and xmfd is
* two 20 uA legs wide, so FLAT can drive further legs and bypass.
xmfn2   FLAT   FYG    VSS  VSS  sg13_lv_nmos  w=3u  l=1u  ng=1
+       as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
xmfd    FLAT   FLAT   VDD  VDD  riolt_bias_leg  i=40

* The legs on FLAT hold several pF of gate, which xmfn2 alone would slew for
* tens of nanoseconds after a fast supply ramp, so the start-up pulls FLAT down
* with the gate line while the reference is low.
xkflat  FLAT   KICK   VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.5u   ng=1
+       as=0.17p   ad=0.17p   ps=1.68u  pd=1.68u

* ---- buffer replica ----------------------------------------------------------
* buffer, 2 units a side sharing 20 ohm, class AB at rest. Most of the
* current comes from the PTAT line, which lowers it at -40 C, where the
* buffer's forward bias is highest, and raises it at 85 C, where its output
* is lowest. 1.4 mA in all holds VBBUF just under the headroom limit at slow
* and -40 C. The flat leg stays at 400 uA, because more gate on FLAT kept the
* core from starting after the supply ramp at slow and 85 C.
xmbuf   VBBUF  FLAT  VDD   VDD  riolt_bias_leg  i=400
xmbufp  VBBUF  GATE  VDD   VDD  riolt_bias_leg  i=1000
xqbuf   VBBUF  VBBUF EBUF  VSS  npn13G2
xrebuf  EBUF   VSS   VSS        riolt_bias_res  r=40   w=10u

* ---- output bypass -----------------------------------------------------------
* 1 pF each, for RF that returns through the stages' base rppd
xcbuf   VBBUF  VSS   cap_cmim  w=26u  l=26u

* ---- wire loads --------------------------------------------------------------
xwbuf   VBBUF  VSS   cparasitic  c=20f
xwgate  GATE   VSS   cparasitic  c=10f
xwflat  FLAT   VSS   cparasitic  c=10f

.ends riolt_bias_core

* ------------------------------------------------------------------------------
* Single-finger devices
* ------------------------------------------------------------------------------
* One sg13_lv device of w by l, single finger, with its junctions drawn
.subckt riolt_bias_nmos D G S B w=1u l=1u
xm  D  G  S  B  sg13_lv_nmos  w={w}  l={l}  ng=1
+   as={w * 0.34u}  ad={w * 0.34u}  ps={2 * (w + 0.34u)}  pd={2 * (w + 0.34u)}
.ends riolt_bias_nmos

.subckt riolt_bias_pmos D G S B w=1u l=1u ng=1
.param w_fin = {w / ng}
xm  D  G  S  B  sg13_lv_pmos  w={w}  l={l}  ng={ng}
+   as={w_fin * 0.34u * (ng / 2 + 1)}   ad={w_fin * 0.34u * (ng + 1) / 2}
+   ps={2 * (w_fin + 0.34u) * (ng / 2 + 1)}   pd={2 * (w_fin + 0.34u) * (ng + 1) / 2}
.ends riolt_bias_pmos

* ------------------------------------------------------------------------------
* Stage bias
* ------------------------------------------------------------------------------
* The pairs take their base bias from replicas. The oscillator's average
* current is held by a servo, because its class C pair rectifies its own swing
* and would otherwise run up to saturation at the fast corner. The servo
* compares the drop over the oscillator's 75 ohm emitter resistor with a flat
* current in an rppd replica and steers the base bias until the two agree.
* Its comparator is a pair of crossed common-gate devices whose sources sit on
* the sense and replica nodes. Each output device's current grows
* exponentially with its own sign of error, so the base bias slews fast both
* ways while the quiescent current stays small.
.subckt riolt_bias_stage VDD VSS EN GATE FLAT EO VBPP VBINJ VBOSC

* ---- enable ------------------------------------------------------------------
xinvp   ENB    EN    VDD   VDD  riolt_bias_pmos  w=1u    l=0.13u
xinvn   ENB    EN    VSS   VSS  riolt_bias_nmos  w=0.5u  l=0.13u

* ---- push-push replica -------------------------------------------------------
* One unit at a quarter of the pair's rest current over its own 20 ohm and four
* times the pair's 150 ohm emitter resistor
xmpp    PPLEG  GATE  VDD   VDD  riolt_bias_leg   i=150
xswpp   VBPP   ENB   PPLEG VDD  riolt_bias_pmos  w=4u    l=0.13u
xqpp    VBPP   VBPP  EPP   VSS  npn13G2
xrepp   EPP    VSS   VSS        riolt_bias_res   r=620  w=2u
xoffpp  VBPP   ENB   VSS   VSS  riolt_bias_nmos  w=1u    l=0.13u

* ---- injection replica -------------------------------------------------------
* One unit at a quarter of the pair's rest current over four times its 100 ohm
* emitter resistor. Both pair replicas hang on the PTAT gate line, because a
* driven class C pair's current falls as VT rises, and the PTAT rest current
* holds the injection at 85 C.
xminj   VBINJ  GATE  VDD   VDD  riolt_bias_leg   i=80
xqinj   VBINJ  VBINJ EINJ  VSS  npn13G2
xreinj  EINJ   VSS   VSS        riolt_bias_res   r=400  w=2u

* ---- oscillator reference ----------------------------------------------------
* The oscillator's emitter node EO carries a 2f ripple of up to 0.1 V, which
* the exponential comparator would rectify, so it is read through a 200 ohm
* and 1 pF filter. The reference side carries the same 200 ohm, so that the
* comparator's own 30 uA drop the same on both sides.
xlegro  REFO   FLAT  VDD   VDD  riolt_bias_leg   i=60
xrrefo  REFO   VSS   VSS        riolt_bias_res   r=750  w=1u
xrfro   REFO   REFOC VSS        riolt_bias_res   r=200  w=1u
xrfeo   EO     EOF   VSS        riolt_bias_res   r=200  w=1u
xcfeo   EOF    VSS   cap_cmim  w=25.8u  l=25.8u

* ---- oscillator comparator ---------------------------------------------------
xdro    GREFO  GREFO REFOC VSS  riolt_bias_nmos  w=2u    l=0.5u
xsrro   GREFO  FLAT  VDD   VDD  riolt_bias_leg   i=10
xdfo    GFO    GFO   EOF   VSS  riolt_bias_nmos  w=2u    l=0.5u
xsrfo   GFO    FLAT  VDD   VDD  riolt_bias_leg   i=10
xdno    INTO   GFO   REFOC VSS  riolt_bias_nmos  w=4u    l=0.5u
xupo    UPO    GREFO EOF   VSS  riolt_bias_nmos  w=4u    l=0.5u
xmuo    UPO    UPO   VDD   VDD  riolt_bias_pmos  w=4u    l=0.5u
xpuo    INTO   UPO   VDD   VDD  riolt_bias_pmos  w=4u    l=0.5u
xrzo    INTO   ZO    VSS        riolt_bias_res   r=5k   w=1u
xcinto  ZO     VSS   cap_cmim  w=18.2u  l=18.2u

* ---- oscillator base bias follower -------------------------------------------
xflo    VSS    INTO  VBOSC VBOSC riolt_bias_pmos  w=16u   l=0.13u  ng=16
xldo    VBOSC  FLAT  VDD   VDD  riolt_bias_leg   i=40

* ---- output bypass -----------------------------------------------------------
* 1 pF on each replica, for RF that returns through the stages' base rppd.
* The servo's output takes 0.2 pF, because a larger bypass slows its follower.
xcpp    VBPP   VSS   cap_cmim  w=26u   l=26u
xcinj   VBINJ  VSS   cap_cmim  w=26u   l=26u
xcosc   VBOSC  VSS   cap_cmim  w=11.5u  l=11.5u

* ---- wire loads --------------------------------------------------------------
xwpp    VBPP   VSS   cparasitic  c=20f
xwinj   VBINJ  VSS   cparasitic  c=20f
xwosc   VBOSC  VSS   cparasitic  c=20f
xweo    EO     VSS   cparasitic  c=20f

.ends riolt_bias_stage

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------
.subckt riolt_bias VDD VSS EN VBPP VBINJ VBOSC VBBUF EO
xcore   VDD  VSS  VBBUF  GATE  GATE  FLAT  FY  FY           riolt_bias_core
xstage  VDD  VSS  EN  GATE  FLAT  EO  VBPP  VBINJ  VBOSC  riolt_bias_stage
.ends riolt_bias
