* two_units -- node voltages of two units with known Vce and Vbc peaks
* ==============================================================================
* two_units.sp -- collector, base and emitter waves of two units
* ==============================================================================
* Unit 1 peaks at Vce = 1.40 V and Vbc = 0.30 V, unit 2 at 1.20 V and 0.45 V.
.param vce_one = 1.40  vbc_one = 0.30  vce_two = 1.20  vbc_two = 0.45

vc1  c1  0  sin(0.9 {vce_one - 0.9} 24e9)
ve1  e1  0  0
vb1  b1  0  {0.9 - (vce_one - 0.9) + vbc_one}
vc2  c2  0  sin(0.9 {vce_two - 0.9} 24e9)
ve2  e2  0  0
vb2  b2  0  {0.9 - (vce_two - 0.9) + vbc_two}

.control
tran 0.5p 1n 0 0.5p
write two_units.raw v(c1) v(b1) v(e1) v(c2) v(b2) v(e2)
.endc
.end
