* riolt_bias operating point in the whole core at rest
* ==============================================================================
* bias_dc.sp -- bias nodes and headroom with the real stages
* ==============================================================================
.include bench/core.inc

.param f_in = 8e9  t_on = 1  amp = 0
.param en0 = 1  en = 1  t_en = 1n
.param trim1 = 0  trim0 = 1
.param t_trim = 1  dt_trim = 1n

vsupply  vdd 0  {vdd}
.include bench/top.inc

* ------------------------------------------------------------------------------
* Operating points, EN high then low
* ------------------------------------------------------------------------------
* Every stage that the bias feeds is the design's own, so the bias nodes carry
* their real base currents. An operating point that lands in the zero-current
* state gives no figure.
.control
save v(vdd) i(vsupply) v(xdut.vbosc) v(xdut.vbbuf) v(xdut.vbinj) v(xdut.vbpp) @n.xdut.xbias.xcore.xrdelta.nr1[ibody]
op
let iref_ua = abs(@n.xdut.xbias.xcore.xrdelta.nr1[ibody]) * 1e6
if iref_ua < 10
  echo "error: reference at its zero-current state, no figures"
  quit 1
end
let vbosc_v = v(xdut.vbosc)
let vbbuf_v = v(xdut.vbbuf)
let vbinj_v = v(xdut.vbinj)
let vbpp_v  = v(xdut.vbpp)
let top = max(max(vbosc_v, vbbuf_v), max(vbinj_v, vbpp_v))
let headroom_v = v(vdd) - top
let itotal_ma = -i(vsupply) * 1e3
print iref_ua vbosc_v vbbuf_v vbinj_v vbpp_v headroom_v itotal_ma

alterparam en0 = 0
alterparam en = 0
reset
save v(xdut.vbpp) @n.xdut.xbias.xcore.xrdelta.nr1[ibody]
op
let iref_off_ua = abs(@n.xdut.xbias.xcore.xrdelta.nr1[ibody]) * 1e6
if iref_off_ua < 10
  echo "error: reference at its zero-current state with EN low, no figures"
  quit 1
end
let vbpp_off_v = v(xdut.vbpp)
print vbpp_off_v
.endc

.end
