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
* 150 fF puts most of the drive on the bases, so the pair switches fully at
* -3 dBm and its third harmonic grows little with drive. A 33 fF divider left
* the injection growing with about the fifth power of the reference.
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
xcb     B     VSS   cap_cmim  w=5.95u  l=5.95u    $ C_B 54 fF, tunes the network to 16 GHz

* Damping branch, as on node A of the push-push pair
xcdb    B     DB    cap_cmim  w=5.1u   l=5.1u
xrdb    DB    VSS   VSS       rppd     w=2u     l=2.045u

* ------------------------------------------------------------------------------
* Emitter resistor
* ------------------------------------------------------------------------------
* At the cold end of L_S and bypassed at 16 GHz, it sets the driven average
* current from the replica's rest current. The rest current loads node B
* through 1/gm and flattens the 16 GHz mode, so it is kept at 80 uA a unit
* and the resistor at 100 ohm, which still gives 0.9 mA driven at 0 dBm.
xrsense FS    VSS   VSS       rppd     w=4u     l=1.27u  $ 100 ohm, 0.90 mA at 0 dBm, tt
xcsense FS    VSS   cap_cmim  w=36.5u  l=36.5u    $ 2 pF, FS grounded at 16 GHz

.ends riolt_inject
