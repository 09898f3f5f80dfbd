* rc_step -- RC step response for the raw reader
* ==============================================================================
* rc_step.sp -- 1 kohm, 1 pF step response, 1 ns time constant
* ==============================================================================
vin  in  0  pwl(0 0 1p 1)
r1   in  out  1k
c1   out 0    1p
.control
tran 10p 5n 0 10p
write rc_step.raw v(in) v(out)
.endc
.end
