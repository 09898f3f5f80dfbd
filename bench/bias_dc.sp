* riolt_bias operating point after a supply ramp, loaded by stand-in stages
* ==============================================================================
* bias_dc.sp -- bias block operating point with stand-in stages
* ==============================================================================
.include design/riolt_bias.spice

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
vdd     vdd    0  pwl(0 0 10n {vdd})
* EN falls at 5 us to check the push-push bias pull-down.
ven     en     0  pwl(0 0 10n {vdd} 5u {vdd} 5.01u 0)

xbias   vdd  0  en  vbpp  vbinj  vbosc  vbbuf  riolt_bias

* ------------------------------------------------------------------------------
* Stand-in stages
* ------------------------------------------------------------------------------
* One unit of each stage with its share of the emitter resistor and its base
* rppd (1 kohm oscillator and buffer, 5 kohm pairs). Each collector has its
* own supply so its current can be read.
vcosc   cosc   0  {vdd}
xrbosc  vbosc  bosc  0       rppd            w=1u  l=3.6u
xqosc   cosc   bosc  eosc 0  npn13G2
xreosc  eosc   0     0       riolt_bias_res  r=600  w=2u

vcbuf   cbuf   0  {vdd}
xrbbuf  vbbuf  bbuf  0       rppd            w=1u  l=3.6u
xqbuf   cbuf   bbuf  ebuf 0  npn13G2
xrebuf  ebuf   0     0       riolt_bias_res  r=40   w=10u

vcinj   cinj   0  {vdd}
xrbinj  vbinj  binj  0       rppd            w=1u  l=19.07u
xqinj   cinj   binj  0    0  npn13G2

vcpp    cpp    0  {vdd}
xrbpp   vbpp   bpp   0       rppd            w=1u  l=19.07u
xqpp    cpp    bpp   epp  0  npn13G2
xrepp   epp    0     0       riolt_bias_res  r=60   w=3.33u

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Read as averages over a microsecond well after the ramp, then with EN low.
.control
save v(vdd) v(vbosc) v(vbbuf) v(vbinj) v(vbpp) i(vdd) i(vcosc) i(vcbuf) i(vcinj) i(vcpp)
save @n.xbias.xcore.xrdelta.nr1[ibody]
tran 2n 6u
let iref = abs(@n.xbias.xcore.xrdelta.nr1[ibody])

meas tran iref_avg  avg iref     from=4u to=5u
meas tran idd_avg   avg i(vdd)   from=4u to=5u
meas tran vdd_avg   avg v(vdd)   from=4u to=5u
meas tran vbosc_v   avg v(vbosc) from=4u to=5u
meas tran vbbuf_v   avg v(vbbuf) from=4u to=5u
meas tran vbinj_v   avg v(vbinj) from=4u to=5u
meas tran vbpp_v    avg v(vbpp)  from=4u to=5u
meas tran icosc     avg i(vcosc) from=4u to=5u
meas tran icbuf     avg i(vcbuf) from=4u to=5u
meas tran icinj     avg i(vcinj) from=4u to=5u
meas tran icpp      avg i(vcpp)  from=4u to=5u
meas tran vbpp_off  avg v(vbpp)  from=5.5u to=6u

let iref_ua    = iref_avg * 1e6
let itotal_ma  = -idd_avg * 1e3
let top        = vbosc_v
if vbbuf_v > top
  let top = vbbuf_v
end
if vbinj_v > top
  let top = vbinj_v
end
if vbpp_v > top
  let top = vbpp_v
end
let headroom_v = vdd_avg - top

* stage currents: four units in each stage
let osc_unit_ua   = -icosc * 1e6
let buf_unit_ua   = -icbuf * 1e6
let inj_unit_ua   = -icinj * 1e6
let pp_unit_ua    = -icpp * 1e6
let osc_stage_ma  = 4 * osc_unit_ua / 1000
let buf_stage_ma  = 4 * buf_unit_ua / 1000
let inj_stage_ua  = 4 * inj_unit_ua
let pp_stage_ua   = 4 * pp_unit_ua

print iref_ua itotal_ma vbosc_v vbbuf_v vbinj_v vbpp_v headroom_v
print osc_unit_ua buf_unit_ua inj_unit_ua pp_unit_ua
print osc_stage_ma buf_stage_ma inj_stage_ua pp_stage_ua

* EN low
let vbpp_off_v = vbpp_off
print vbpp_off_v
.endc

.end
