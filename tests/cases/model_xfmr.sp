* model_xfmr -- parallel RLC as a stand-in for the 16 GHz transfer
* ==============================================================================
* model_xfmr.sp -- transfer impedance of a known resonance
* ==============================================================================
.include model_xfmr.inc

ia  0  b  dc 0  ac 1
rb  b  0  {r_b}
lb  b  0  {l_b}
cb  b  0  {c_b}

.control
ac lin 401 8g 28g
let zba = v(b)
write model_xfmr.raw zba
.endc
.end
