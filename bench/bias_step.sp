* riolt_bias reference current through a fast supply step
* ==============================================================================
* bias_step.sp -- reference response to a 1.14 to 1.26 V supply step
* ==============================================================================
.include design/riolt_bias.spice

* ------------------------------------------------------------------------------
* Supply, enable and block
* ------------------------------------------------------------------------------
* The supply steps from the corner's value to the far end of the range, up at
* slow and typical, down at fast.
.param vstep = {vdd < 1.25 ? 1.26 : 1.14}
vdd     vdd  0  pwl(0 0 10n {vdd} 1u {vdd} 1.0001u {vstep} 3u {vstep})
ven     en   0  pwl(0 0 10n {vdd})

* The oscillator is absent, so the servo's sense input EO is grounded and
* VBOSC sits at its upper limit, which no block here uses.
xbias  vdd  0  en  vbpp  vbinj  vbosc  vbbuf  0  riolt_bias

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
.control
save v(vdd) @n.xbias.xcore.xrdelta.nr1[ibody]
tran 1n 3u 0 1n
let iref = abs(@n.xbias.xcore.xrdelta.nr1[ibody])

meas tran before  avg iref  from=0.8u to=1u
meas tran after   avg iref  from=2.5u to=3u
meas tran high    max iref  from=1u   to=3u
meas tran low     min iref  from=1u   to=3u
meas tran tail_hi max iref  from=2u   to=3u
meas tran tail_lo min iref  from=2u   to=3u

let iref_ua        = before * 1e6
let up             = high - before
let down           = before - low
let peak           = up
if down > up
  let peak = down
end
let iref_peak_pct  = 100 * peak / before
let iref_shift_pct = 100 * (after - before) / before
let iref_ring_pct  = 100 * (tail_hi - tail_lo) / after
print iref_ua iref_peak_pct iref_shift_pct iref_ring_pct
.endc

.end
