* Riolt startup
* ==============================================================================
* startup.sp -- free-running start from a 10 ns supply ramp
* ==============================================================================
.include bench/core.inc

.param f_in = 8e9  t_on = 1  amp = 0
.param en0 = 1  en = 1  t_en = 1n
.param trim1 = 0  trim0 = 1
.param t_trim = 1  dt_trim = 1n
.param t_ramp = 10n  t_read = 40n  t_window = 1n
.csparam t_read = {t_read}
.csparam t_window = {t_window}

vsupply  vdd 0  pwl(0 0 {t_ramp} {vdd})
.include bench/top.inc

.control
save v(loadp) v(loadn) i(vsupply) @n.xdut.xbias.xcore.xrdelta.nr1[ibody]
tran 1p 40n 0 1p
meas tran iref_a avg @n.xdut.xbias.xcore.xrdelta.nr1[ibody] from=39n to=40n
let iref_ua = abs(iref_a) * 1e6
echo "iref_ua = $&iref_ua"
write startup.raw v(loadp) v(loadn)
echo "t_read = $&t_read" > bench.txt
echo "t_window = $&t_window" >> bench.txt
.endc
.end
