* ==============================================================================
* riolt_buffer.spice -- 24 GHz common-emitter output buffer
* ==============================================================================

.subckt riolt_buffer TP TN CP CN FB OUTP OUTN VBBUF VDD VSS

* ------------------------------------------------------------------------------
* Base coupling and bias
* ------------------------------------------------------------------------------
* 120 fF puts about 0.75 of the tank swing on the base. A smaller cap loads
* the tank less, and the higher tank swing then drives the oscillator pair
* further into forward bias as lock is acquired.
XCCP   TP    BP    cap_cmim  w=8.89u   l=8.89u
XCCN   TN    BN    cap_cmim  w=8.89u   l=8.89u

XRBP   VBBUF BP    VSS  rppd      w=1u      l=3.61u
XRBN   VBBUF BN    VSS  rppd      w=1u      l=3.61u

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------
XQ7A   CP    BP    EMPA VSS  npn13G2
XQ7B   CP    BP    EMPB VSS  npn13G2
XQ8A   CN    BN    EMNA VSS  npn13G2
XQ8B   CN    BN    EMNB VSS  npn13G2

* ------------------------------------------------------------------------------
* Emitter resistors
* ------------------------------------------------------------------------------
* Class AB. The bias node limit allows about 1.4 mA a unit at rest, and the
* tank drive rectifies that up to about 2.2 mA a unit. R_E (20 ohm a side)
* sets how far the drive lifts the current, and its bypass keeps the gain.
* Each unit has its own half of R_E and of the bypass, drawn beside it, so
* that every emitter reaches its cap by a short straight strap and the two
* sides' paths are alike. The totals per side are unchanged.
XREPA  EMPA  VSS   VSS  rppd      w=5u      l=0.5u
XREPB  EMPB  VSS   VSS  rppd      w=5u      l=0.5u
XRENA  EMNA  VSS   VSS  rppd      w=5u      l=0.5u
XRENB  EMNB  VSS   VSS  rppd      w=5u      l=0.5u
XCEPA  EMPA  VSS   cap_cmim  w=36.46u  l=36.46u
XCEPB  EMPB  VSS   cap_cmim  w=36.46u  l=36.46u
XCENA  EMNA  VSS   cap_cmim  w=36.46u  l=36.46u
XCENB  EMNB  VSS   cap_cmim  w=36.46u  l=36.46u

* ------------------------------------------------------------------------------
* Feed
* ------------------------------------------------------------------------------
* 11 ohm. The drop grows with the driven current, which holds the collector
* peak down at the fast corner, but it also lowers the collector trough under
* the base peak, so the feed is kept small now that the collector swing is.
XRFB   VDD   FB    VSS  rppd      w=18u     l=0.5u

* 10 pF as two 5 pF cmim, because MIM.g allows at most 75 um a side
XCFBA  FB    VSS   cap_cmim  w=57.68u  l=57.68u
XCFBB  FB    VSS   cap_cmim  w=57.68u  l=57.68u

* ------------------------------------------------------------------------------
* Collector shunt
* ------------------------------------------------------------------------------
* 31 fF, with about 20 fF of extracted wiring on each collector line, shunts
* the second harmonic of the class AB pulses, which otherwise rides on the
* collector and raises the Vce peak and the base-collector forward bias at
* the trough.
XCKP   CP    VSS   cap_cmim  w=4.49u   l=4.49u
XCKN   CN    VSS   cap_cmim  w=4.49u   l=4.49u

* ------------------------------------------------------------------------------
* Output coupling
* ------------------------------------------------------------------------------
* Series arm of the L-match, 88 fF, with L_M to ground at the pin. The
* collector sees about 42 ohm, so a given output needs less collector swing
* than at 75 ohm and the buffer runs at more current instead.
XCSP   CP    OUTP  cap_cmim  w=7.61u   l=7.61u
XCSN   CN    OUTN  cap_cmim  w=7.61u   l=7.61u

.ends riolt_buffer
