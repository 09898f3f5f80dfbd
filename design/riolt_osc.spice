* ==============================================================================
* riolt_osc.spice -- 24 GHz cross-coupled oscillator core
* ==============================================================================

.subckt riolt_osc TP TN TF VBOSC EO VDD VSS

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
* Base coupling, 37 fF, about 0.53 of the tank swing at the base. With
* 80 fF the bases' peaks met the collectors' troughs with 0.86 V of forward
* bias at fast and -40 C, and 18 fF did not start at slow and -40 C. 40 fF
* left 0.507 V while lock is acquired at fast and -40 C, and 34 fF started
* too slowly at slow and 85 C.
XCCP   TN    BP    cap_cmim  w=4.8u    l=4.8u
XCCN   TP    BN    cap_cmim  w=4.8u    l=4.8u

* Base bias, 1 kohm. Kept low so that the base RC stays below the envelope
* time constant, because 5 kohm let the amplitude squeg at the fast corner.
XRBP   VBOSC BP    VSS  rppd      w=1u      l=3.61u
XRBN   VBOSC BN    VSS  rppd      w=1u      l=3.61u

XQ5A   TP    BP    EO   VSS  npn13G2
XQ5B   TP    BP    EO   VSS  npn13G2
XQ6A   TN    BN    EO   VSS  npn13G2
XQ6B   TN    BN    EO   VSS  npn13G2

* ------------------------------------------------------------------------------
* Emitter resistor
* ------------------------------------------------------------------------------
* The bias block's servo reads the drop over R_E (75 ohm, about 68 mV at
* 0.9 mA) through EO and sets VBOSC so that the average current holds while
* the rectified current of the class C pair would rise with amplitude. 75 ohm
* rather than 150 ohm keeps VBOSC 0.15 V below the supply at slow and -40 C.
* EO carries no bypass: the pair's differential signal sees it as a virtual
* ground, and a 2 pF bypass made the envelope squeg at the fast corner. 4 um
* wide rather than 2 um halves the share of its contact heads.
XRE    EO    VSS   VSS  rppd      w=4u      l=0.89u

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------
* 15.6 fF a side, what the drawn blocks' wiring on the tank leaves of its
* budget.
XCTP   TP    VSS   cap_cmim  w=3.17u   l=3.17u
XCTN   TN    VSS   cap_cmim  w=3.17u   l=3.17u

* ------------------------------------------------------------------------------
* Tank feed
* ------------------------------------------------------------------------------
* 100 ohm drops about 0.17 V with the injection pair's current added when
* locked, which keeps Q3/Q4 under 1.5 V at 1.26 V and the oscillator out of
* saturation at 1.14 V and -40 C.
XRTF   VDD   TF    VSS  rppd      w=4u      l=1.27u
XCTF   TF    VSS   cap_cmim  w=57.68u  l=57.68u

.ends riolt_osc
