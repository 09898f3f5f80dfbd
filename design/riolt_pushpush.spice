* ==============================================================================
* riolt_pushpush.spice -- push-push pair, 16 GHz source
* ==============================================================================
.subckt riolt_pushpush INP INN A FA VBPP VDD VSS

* ------------------------------------------------------------------------------
* Input coupling and base bias
* ------------------------------------------------------------------------------
xcin1   INP   B1    cap_cmim  w=14.1u  l=14.1u    $ 300 fF, about 3 % of drive lost
xcin2   INN   B2    cap_cmim  w=14.1u  l=14.1u
xrb1    VBPP  B1    VSS       rppd     w=0.5u   l=1.67u  $ 1 kohm, fast base bias
xrb2    VBPP  B2    VSS       rppd     w=0.5u   l=1.67u

* ------------------------------------------------------------------------------
* Q1 / Q2, collectors joined at node A
* ------------------------------------------------------------------------------
xq1a    A     B1    E1A   VSS  npn13G2
xq1b    A     B1    E1B   VSS  npn13G2
xq2a    A     B2    E2A   VSS  npn13G2
xq2b    A     B2    E2B   VSS  npn13G2

* Each unit has its own 20 ohm, two in parallel for the 10 ohm of a side, so
* that each resistor sits under its unit and no emitter strap crosses the row.
xre1a   E1A   EP    VSS       rppd     w=10u    l=0.5u   $ 20 ohm per unit
xre1b   E1B   EP    VSS       rppd     w=10u    l=0.5u
xre2a   E2A   EP    VSS       rppd     w=10u    l=0.5u
xre2b   E2B   EP    VSS       rppd     w=10u    l=0.5u

* ------------------------------------------------------------------------------
* Emitter resistor
* ------------------------------------------------------------------------------
* Bypassed at 8 and 16 GHz, it sets the driven average current from the
* replica's rest current, as in the injection pair, so the second harmonic
* no longer follows the drive level.
xrsense EP    VSS   VSS       rppd     w=4u     l=2.04u  $ 150 ohm, 1.1 mA at 0 dBm, tt
xcsense EP    VSS   cap_cmim  w=36.5u  l=36.5u    $ 2 pF

* ------------------------------------------------------------------------------
* Node A tuning and collector feed
* ------------------------------------------------------------------------------
xca     A     VSS   cap_cmim  w=5.7u  l=5.7u    $ C_A 50 fF, tunes the network to 16 GHz
xrfeed  VDD   FA    VSS       rppd     w=2u     l=0.5u   $ 100 ohm, A at VDD - 0.1 V
xcfeed  FA    VSS   cap_cmim  w=36.5u  l=36.5u    $ 2 pF, FA grounded at 16 GHz

* Damping branch, 40 fF in series with 300 ohm (wRC about 1.2 at 16 GHz). It
* lowers the resting Q of the network, and the capacitance that it shows at
* 16 GHz falls as the cmim and rppd corners rise, which offsets part of the
* cmim spread of the 16 GHz mode.
xcda    A     DA    cap_cmim  w=5.1u   l=5.1u
xrda    DA    VSS   VSS       rppd     w=2u     l=2.045u

.ends riolt_pushpush
