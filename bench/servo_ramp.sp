* Riolt oscillator servo after a slow supply ramp
* ==============================================================================
* servo_ramp.sp -- oscillator servo balance after a 10 ms supply ramp
* ==============================================================================
.include design/riolt_bias.spice
.include design/riolt_pushpush.spice
.include design/riolt_inject.spice
.include design/riolt_osc.spice
.include design/coils.spice
.include design/riolt.spice

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
* Every node starts at zero, so the reference begins in its zero-current state.
vdd     vdd    0      pwl(0 0 10m {vdd} 12m {vdd})
ven     en     0      pwl(0 0 10m {vdd} 12m {vdd})
xbias  vdd  0  en  vbpp  vbinj  vbosc  vbbuf  eo  riolt_bias

* ------------------------------------------------------------------------------
* Input at rest, pairs and transformer
* ------------------------------------------------------------------------------
rsp     inp    0      50
rsn     inn    0      50
xpushpush  inp  inn  a   fa   vbpp   vdd    0  riolt_pushpush
xinject    inp  inn  tp  tn   b   fs   vbinj  0  riolt_inject
xxfmr      a    fa   b   fs                    riolt_transformer
xwire   tp     tn     a      b      inp    inn    0      0      0      riolt_wiring
xosc    tp     tn     tf     vbosc  eo     vdd    0      riolt_osc
xtank   tp     tn     tf                          riolt_tank_coil

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The error is the emitter drop against the replica drop, which sets the
* oscillator's current from the flat current. The step is capped at 2 us, as
* in the reference's own ramp bench.
.control
save v(vdd) v(eo) v(xbias.xstage.refo) @n.xbias.xcore.xrdelta.nr1[ibody]
tran 2u 12m 0 2u uic
let iref = abs(@n.xbias.xcore.xrdelta.nr1[ibody])
meas tran iref_end  avg iref                       from=11.5m to=12m
meas tran droposc   avg v(eo)                      from=11.5m to=12m
meas tran refosc    avg v(xbias.xstage.refo)       from=11.5m to=12m
let iref_ua = iref_end * 1e6
if iref_ua < 10
  echo "error: reference at its zero-current state, no figures"
  quit 1
end
let error_pct = 100 * abs(droposc / refosc - 1)
echo "iref_ua = $&iref_ua"
echo "error_pct = $&error_pct"
.endc

.end
