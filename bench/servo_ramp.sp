* Riolt pair servos after a slow supply ramp
* ==============================================================================
* servo_ramp.sp -- servo balance after a 10 ms supply ramp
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
xbias   vdd    0      en     vbpp   vbinj  vbosc  vbbuf  fa     fs     eo     riolt_bias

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
* Each loop's error is its sense drop against its replica drop, which sets
* the pair's current from the flat current. The step is capped at 2 us, as
* in the reference's own ramp bench.
.control
save v(vdd) v(fa) v(fs) v(eo) v(xbias.xservo.refa) v(xbias.xservo.refs) v(xbias.xservo.refo) @n.xbias.xcore.xrdelta.nr1[ibody]
tran 2u 12m 0 2u uic
let iref = abs(@n.xbias.xcore.xrdelta.nr1[ibody])
meas tran iref_end  avg iref                    from=11.5m to=12m
let sensepp  = v(vdd) - v(fa)
let replpp   = v(vdd) - v(xbias.xservo.refa)
let senseinj = v(fs)
let replinj  = v(xbias.xservo.refs)
let senseosc = v(eo)
let replosc  = v(xbias.xservo.refo)
meas tran droppp   avg sensepp   from=11.5m to=12m
meas tran refpp    avg replpp    from=11.5m to=12m
meas tran dropinj  avg senseinj  from=11.5m to=12m
meas tran refinj   avg replinj   from=11.5m to=12m
meas tran droposc  avg senseosc  from=11.5m to=12m
meas tran refosc   avg replosc   from=11.5m to=12m
let iref_ua = iref_end * 1e6
if iref_ua < 10
  echo "error: reference at its zero-current state, no figures"
  quit 1
end
let error_pp_pct  = 100 * (droppp / refpp - 1)
let error_inj_pct = 100 * (dropinj / refinj - 1)
let error_osc_pct = 100 * (droposc / refosc - 1)
let error_pct = max(max(abs(error_pp_pct), abs(error_inj_pct)), abs(error_osc_pct))
echo "iref_ua = $&iref_ua"
echo "error_pp_pct = $&error_pp_pct"
echo "error_inj_pct = $&error_inj_pct"
echo "error_osc_pct = $&error_osc_pct"
echo "error_pct = $&error_pct"
.endc

.end
