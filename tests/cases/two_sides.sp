* two_sides -- known tones on two output sides and a known supply load
* ==============================================================================
* two_sides.sp -- per-side tones for the worse-side measures
* ==============================================================================
.param f_in = 8e9  t_on = 1n  big = 0.30  small = 0.25
.param lead_big = 0.01  lead_small = 0.02

vsupply  vdd  0  1.2
rload    vdd  0  120

bp  loadp  0  v = big * cos(6 * pi * f_in * (time - t_on)) + lead_big * cos(2 * pi * f_in * (time - t_on))
bn  loadn  0  v = -small * cos(6 * pi * f_in * (time - t_on)) + lead_small * cos(2 * pi * f_in * (time - t_on))

.control
tran 0.5p 7n 0 0.5p
write two_sides.raw v(loadp) v(loadn) i(vsupply)
.endc
.end
