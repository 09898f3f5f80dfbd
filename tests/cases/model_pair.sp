* model_pair -- behavioural model's tank and pair driven at four amplitudes
* ==============================================================================
* model_pair.sp -- tank voltage forced by a sine, current saved
* ==============================================================================
.include model_pair.inc

n1  0  0  tp1  0  ilft  code=1
n2  0  0  tp2  0  ilft  code=1
n3  0  0  tp3  0  ilft  code=1
n4  0  0  tp4  0  ilft  code=1
v1  tp1  0  sin(0 {amp1} {f_drive})
v2  tp2  0  sin(0 {amp2} {f_drive})
v3  tp3  0  sin(0 {amp3} {f_drive})
v4  tp4  0  sin(0 {amp4} {f_drive})

.control
* A source across the coil leaves no operating point, so the run starts from
* rest with uic. The coil keeps a DC current, which no phasor sees.
tran 0.5p 1n 0 0.5p uic
write model_pair.raw v(tp1) v(tp2) v(tp3) v(tp4) i(v1) i(v2) i(v3) i(v4)
.endc
.end
