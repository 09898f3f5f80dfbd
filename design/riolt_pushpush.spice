* ==============================================================================
* riolt_pushpush.spice -- class-C push-push pair, 16 GHz source
* ==============================================================================
.subckt riolt_pushpush INP INN A FA VBPP VDD VSS

* ------------------------------------------------------------------------------
* Input coupling and base bias
* ------------------------------------------------------------------------------
xcin1   INP   B1    cap_cmim  w=14.1u  l=14.1u    $ 300 fF, about 3 % of drive lost
xcin2   INN   B2    cap_cmim  w=14.1u  l=14.1u
xrb1    VBPP  B1    VSS       rppd     w=0.5u   l=9.5u   $ 5 kohm, small Ib drop
xrb2    VBPP  B2    VSS       rppd     w=0.5u   l=9.5u

* ------------------------------------------------------------------------------
* Q1 / Q2, collectors joined at node A
* ------------------------------------------------------------------------------
xq1a    A     B1    E1    VSS  npn13G2
xq1b    A     B1    E1    VSS  npn13G2
xq2a    A     B2    E2    VSS  npn13G2
xq2b    A     B2    E2    VSS  npn13G2

* The emitter resistors hold the driven current over temperature. The VBPP
* replica carries 60 ohm in its emitter to match.
xre1    E1    VSS   VSS       rppd     w=6.67u  l=0.5u   $ 30 ohm per side
xre2    E2    VSS   VSS       rppd     w=6.67u  l=0.5u

* ------------------------------------------------------------------------------
* Node A tuning and collector feed
* ------------------------------------------------------------------------------
xca     A     VSS   cap_cmim  w=6.92u  l=6.92u    $ C_A 73 fF, tunes the network to 16 GHz
xrfeed  VDD   FA    VSS       rppd     w=2u     l=0.5u   $ 100 ohm, A at VDD - 0.1 V
xcfeed  FA    VSS   cap_cmim  w=36.5u  l=36.5u    $ 2 pF, FA grounded at 16 GHz

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
xwa     A     VSS   cparasitic  c=5f
xwb1    B1    VSS   cparasitic  c=3f
xwb2    B2    VSS   cparasitic  c=3f
xwe1    E1    VSS   cparasitic  c=2f
xwe2    E2    VSS   cparasitic  c=2f

.ends riolt_pushpush
