* ==============================================================================
* riolt_trim.spice -- two-bit switched cmim band trim
* ==============================================================================

.subckt riolt_trim TP TN TRIM1 TRIM0 VDD VSS

* ------------------------------------------------------------------------------
* Bit 0, 23 fF legs
* ------------------------------------------------------------------------------
* Control inverter, 2 um, so NB0 swings fully while it feeds the 5 kohm bias
XI0N   NB0   TRIM0 VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XI0P   NB0   TRIM0 VDD  VDD  sg13_lv_pmos  w=4u    l=0.13u  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u

* Gate driver, 4 um, turns the switch gate over in about 0.15 ns. The gate
* has no series resistor, because the differential swing leaves it at a
* virtual ground and a resistor only slowed each code change.
XG0N   G0    NB0   VSS  VSS  sg13_lv_nmos  w=4u    l=0.13u  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u
XG0P   G0    NB0   VDD  VDD  sg13_lv_pmos  w=8u    l=0.13u  as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u

* Legs, sized so that one step lowers the tank by about 2.9 % once the band
* is centred on 24 GHz
XC0P   TP    D0    cap_cmim  w=3.9u  l=3.9u
XC0N   TN    S0    cap_cmim  w=3.9u  l=3.9u

* Switch, 55 um, for Q above 30 when on at the slow corner and 85 C
XM0    D0    G0    S0   VSS  sg13_lv_nmos  w=55u   l=0.13u  ng=22
+      as=11.2p   ad=10.45p  ps=68.96u   pd=63.36u

* Drain and source sit at VDD when off, which keeps the switch off under the
* swing and thins the junctions. The 1 um pull-downs empty them within
* 0.2 ns when the switch turns on, because through the resistors alone the
* switch stays half on for most of a nanosecond.
XPD0   D0    G0    VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
XPS0   S0    G0    VSS  VSS  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u

* Bias, 5 kohm, lifts drain and source to VDD with a time constant of about
* 0.35 ns when bit 0 turns off, and still leaves an off-state Q near 100.
* Until they near VDD the junctions hold the frequency up to 0.3 % low.
XRD0   NB0   D0    VSS  rppd  w=0.5u  l=9.5u
XRS0   NB0   S0    VSS  rppd  w=0.5u  l=9.5u

* ------------------------------------------------------------------------------
* Bit 1, 46 fF legs
* ------------------------------------------------------------------------------
* Control inverter, as bit 0
XI1N   NB1   TRIM1 VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XI1P   NB1   TRIM1 VDD  VDD  sg13_lv_pmos  w=4u    l=0.13u  as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u

* Gate driver, 8 um for twice the gate of bit 0
XG1N   G1    NB1   VSS  VSS  sg13_lv_nmos  w=8u    l=0.13u  as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u
XG1P   G1    NB1   VDD  VDD  sg13_lv_pmos  w=16u   l=0.13u  as=5.44p   ad=5.44p   ps=32.68u   pd=32.68u

* Legs, twice bit 0, which keeps the four codes evenly spaced
XC1P   TP    D1    cap_cmim  w=5.5u  l=5.5u
XC1N   TN    S1    cap_cmim  w=5.5u  l=5.5u

* Switch, 110 um, twice bit 0 for the same Q
XM1    D1    G1    S1   VSS  sg13_lv_nmos  w=110u  l=0.13u  ng=44
+      as=21.47p  ad=20.9p   ps=132.17u  pd=126.72u

* Pull-downs, 2 um for twice the node of bit 0
XPD1   D1    G1    VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XPS1   S1    G1    VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u

* Bias, 10 kohm, for the off-state Q of the larger leg. Bit 1 then takes
* more than 2.5 ns to settle when it turns off, so a stepped search of the
* codes must only turn it on, as the order 00, 01, 10, 11 does.
XRD1   NB1   D1    VSS  rppd  w=0.5u  l=20u
XRS1   NB1   S1    VSS  rppd  w=0.5u  l=20u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
XWTP   TP    VSS   cparasitic  c=3f
XWTN   TN    VSS   cparasitic  c=3f
XWD0   D0    VSS   cparasitic  c=2f
XWS0   S0    VSS   cparasitic  c=2f
XWD1   D1    VSS   cparasitic  c=3f
XWS1   S1    VSS   cparasitic  c=3f

.ends riolt_trim
