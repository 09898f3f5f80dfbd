* ==============================================================================
* riolt_trim.spice -- two-bit switched cmim band trim
* ==============================================================================

.subckt riolt_trim TP TN TRIM1 TRIM0 VDD VSS

* ------------------------------------------------------------------------------
* Bit 0, 17.5 fF legs
* ------------------------------------------------------------------------------
* Control inverters
XI0N   NB0   TRIM0 VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XI0P   NB0   TRIM0 VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XG0N   G0    NB0   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XG0P   G0    NB0   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

XC0P   TP    D0    cap_cmim  w=3.33u  l=3.33u
XC0N   TN    S0    cap_cmim  w=3.33u  l=3.33u

* Switch, 40 um, for Q above 30 when on at the slow corner
XM0    D0    GG0   S0   VSS  sg13_lv_nmos  w=40u  l=0.13u  ng=16
+      as=8.4p   ad=7.6p    ps=51.72u  pd=46.08u

* Drain and source sit at VDD when off, which keeps the switch off under the
* swing and thins the junctions. 40 kohm keeps the off-state Q high.
XRG0   G0    GG0   VSS  rppd  w=0.5u  l=19.15u
XRD0   NB0   D0    VSS  rppd  w=0.5u  l=77.4u
XRS0   NB0   S0    VSS  rppd  w=0.5u  l=77.4u

* ------------------------------------------------------------------------------
* Bit 1, 34 fF legs
* ------------------------------------------------------------------------------
XI1N   NB1   TRIM1 VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XI1P   NB1   TRIM1 VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XG1N   G1    NB1   VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XG1P   G1    NB1   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

XC1P   TP    D1    cap_cmim  w=4.71u  l=4.71u
XC1N   TN    S1    cap_cmim  w=4.71u  l=4.71u

XM1    D1    GG1   S1   VSS  sg13_lv_nmos  w=80u   l=0.13u  ng=32
+      as=16.0p   ad=15.2p   ps=97.8u   pd=92.16u

XRG1   G1    GG1   VSS  rppd  w=0.5u  l=19.15u
XRD1   NB1   D1    VSS  rppd  w=0.5u  l=77.4u
XRS1   NB1   S1    VSS  rppd  w=0.5u  l=77.4u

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
