* riolt_bias start-up from a slow supply ramp
* ==============================================================================
* bias_ramp.sp -- reference start-up on a 10 ms supply ramp
* ==============================================================================
.include design/riolt_bias.spice

* ------------------------------------------------------------------------------
* Supply, enable and block
* ------------------------------------------------------------------------------
* Every node starts at zero, so the reference begins in its zero-current state.
vdd     vdd  0  pwl(0 0 10m {vdd} 12m {vdd})
ven     en   0  pwl(0 0 10m {vdd} 12m {vdd})

* The oscillator is absent, so the servo's sense input EO is grounded and
* VBOSC sits at its upper limit, which no block here uses.
xbias  vdd  0  en  vbpp  vbinj  vbosc  vbbuf  0  riolt_bias

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The flat generator's Vbe/R current shows that its loop has left its own
* zero-current state, as the reference current shows for the reference.
* The step is capped at 2 us, so the ramp rises at most 0.25 mV a step and the
* start-up transient of about a microsecond is still seen in several steps.
.control
save v(vdd) @n.xbias.xcore.xrdelta.nr1[ibody] @n.xbias.xcore.xrctat.xr.nr1[ibody]
tran 2u 12m 0 2u uic
let iref  = abs(@n.xbias.xcore.xrdelta.nr1[ibody])
let ictat = abs(@n.xbias.xcore.xrctat.xr.nr1[ibody])

meas tran iref_end  avg iref  from=11.5m to=12m
meas tran ictat_end avg ictat from=11.5m to=12m
let level = 0.9 * iref_end
meas tran t90       when iref=level rise=1
meas tran vdd90     find v(vdd) at=t90

let iref_ua   = iref_end * 1e6
let t90_ms    = t90 * 1e3
let vdd90_v   = vdd90
print iref_ua t90_ms vdd90_v

let ictat_ua = ictat_end * 1e6
print ictat_ua
.endc

.end
