* ==============================================================================
* riolt_inject.spice -- input termination and injection pair
* ==============================================================================
.subckt riolt_inject INP INN TP TN B FS VBINJ VSS

* ------------------------------------------------------------------------------
* Input termination
* ------------------------------------------------------------------------------
xrtp    INP   CT    VSS       rppd     w=4u     l=0.5u   $ 50 ohm
xrtn    INN   CT    VSS       rppd     w=4u     l=0.5u
xct     CT    VSS   cap_cmim  w=25.8u  l=25.8u    $ 1 pF centre tap

* ------------------------------------------------------------------------------
* Input coupling and base bias
* ------------------------------------------------------------------------------
* 33 fF against the base load, of which about 10 fF is extracted wiring on
* base lines drawn wide for low resistance, passes a fraction of the drive. The pair's own third harmonic falls faster
* with drive than the share mixed from node B, so a light drive both holds
* the locked tank swing near 0.25 V and widens the gap that enhancement
* makes. 300 fF gave a lock ratio of 0.78.
xcin1   INP   B1    cap_cmim  w=10u    l=10u      $ 150 fF
xcin2   INN   B2    cap_cmim  w=10u    l=10u
xrb1    VBINJ B1    VSS       rppd     w=0.5u   l=1.67u  $ 1 kohm, fast base bias
xrb2    VBINJ B2    VSS       rppd     w=0.5u   l=1.67u

* ------------------------------------------------------------------------------
* Q3 / Q4 on the tank, emitters joined at node B
* ------------------------------------------------------------------------------
xq3a    TP    B1    B     VSS  npn13G2
xq3b    TP    B1    B     VSS  npn13G2
xq4a    TN    B2    B     VSS  npn13G2
xq4b    TN    B2    B     VSS  npn13G2

* ------------------------------------------------------------------------------
* Node B tuning
* ------------------------------------------------------------------------------
xcb     B     VSS   cap_cmim  w=5.77u  l=5.77u    $ C_B 51 fF, tunes the network to 16 GHz

* Damping branch, as on node A of the push-push pair
xcdb    B     DB    cap_cmim  w=5.1u   l=5.1u
xrdb    DB    VSS   VSS       rppd     w=2u     l=2.045u

* ------------------------------------------------------------------------------
* Current sense at the cold end of L_S
* ------------------------------------------------------------------------------
xrsense FS    VSS   VSS       rppd     w=4u     l=2.04u  $ 150 ohm, 135 mV at 0.9 mA
xcsense FS    VSS   cap_cmim  w=36.5u  l=36.5u    $ 2 pF, FS grounded at 16 GHz

.ends riolt_inject
