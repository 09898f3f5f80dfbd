* model_tank -- small-signal impedance of the behavioural model's tank
* ==============================================================================
* model_tank.sp -- one model instance a trim code, and the pair alone
* ==============================================================================
.include model_tank.inc

n0  0  0  tp0  0  ilft  code=0
n1  0  0  tp1  0  ilft  code=1
n2  0  0  tp2  0  ilft  code=2
n3  0  0  tp3  0  ilft  code=3
i0  0  tp0  dc 0  ac 1
i1  0  tp1  dc 0  ac 1
i2  0  tp2  dc 0  ac 1
i3  0  tp3  dc 0  ac 1

* pair's own admittance, as the transistor bench takes it out
iosc  0    osc  dc 0  ac 1
rosc  osc  0    {r_osc}
cosc  osc  0    {c_osc}

.control
ac lin 161 20g 28g
let z = v(tp0)
write model_tank_0.raw z
let z = v(tp1)
write model_tank_1.raw z
let z = v(tp2)
write model_tank_2.raw z
let z = v(tp3)
write model_tank_3.raw z
let y = 1 / v(osc)
write model_osc.raw y
.endc
.end
