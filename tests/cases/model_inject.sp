* model_inject -- short-circuit injection current of the behavioural model
* ==============================================================================
* model_inject.sp -- clamped model driven at its input
* ==============================================================================
.include model_inject.inc

nmodel  inp  inn  tp  tn  ilft  en={en}  code=1
rcmp    tp   0    1meg
rcmn    tn   0    1meg
vclamp  tp   tn   0

bsp  sp  0  v = {amp} * sin(2 * pi * {f_in} * time) * min(time / 100p, 1)
bsn  sn  0  v = -{amp} * sin(2 * pi * {f_in} * time) * min(time / 100p, 1)
rsp  sp  inp  50
rsn  sn  inn  50

.control
save i(vclamp) v(inp) v(inn)
* The clamp shorts the tank's coil, which leaves no operating point, so the
* run starts from rest with uic.
tran 1p 2n 0 1p uic
let vin = v(inp) - v(inn)
let iinj = i(vclamp)
write model_inject.raw vin iinj
.endc
.end
