* Riolt locktime
* ==============================================================================
* locktime.sp -- lock time at 24.0 GHz, one mismatch sample
* ==============================================================================
.include bench/core.inc

.param f_in = 8e9  t_on = 2n  amp = 0.447
.param en0 = 1  en = 1  t_en = 1n
.param trim1 = 0  trim0 = 1
.param t_trim = 1  dt_trim = 1n
.csparam f_in = {f_in}
.csparam t_on = {t_on}
.csparam vdd = {vdd}

vsupply  vdd 0  {vdd}
.include bench/top.inc

.control
save v(loadp) v(loadn) i(vsupply)
tran 1p 18n 0 1p
write locktime.raw v(loadp) v(loadn) i(vsupply)
echo "f_in = $&f_in" > bench.txt
echo "t_on = $&t_on" >> bench.txt
echo "vdd = $&vdd" >> bench.txt
.endc
.end
