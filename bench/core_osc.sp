* Riolt oscillator block alone, free-running
* ==============================================================================
* core_osc.sp -- oscillator on its tank with the trim, no other load
* ==============================================================================
.include design/riolt_bias.spice
.include design/riolt_osc.spice
.include design/riolt_trim.spice
.include design/coils.spice

* ------------------------------------------------------------------------------
* Supply, bias and nominal code 01
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ven     en     0      {vdd}
vtr1    trim1  0      0
vtr0    trim0  0      {vdd}
xbias  vdd  0  en  vbpp  vbinj  vbosc  vbbuf  eo  riolt_bias
xosc    tp     tn     tf     vbosc  eo     vdd    0      riolt_osc
xtrim   tp     tn     trim1  trim0  vdd    0      riolt_trim
xtank   tp     tn     tf                          riolt_tank_coil

* A fixed 20 uA, 20 ps differential pulse breaks the symmetry
ikick   tp     tn     pwl(0 0 10p 20u 20p 0)

.control
save v(tp) v(tn) i(vdd) @n.xbias.xcore.xrdelta.nr1[ibody]
tran 0.5p 12n 0 0.5p
let iref_ua = abs(mean(@n.xbias.xcore.xrdelta.nr1[ibody])) * 1e6
echo "iref_ua = $&iref_ua"
if iref_ua < 10
  echo "error: reference at its zero-current state, no figures"
  quit 1
end

* frequency from 40 whole periods after 9 ns, swing over the same periods
let d = v(tp) - v(tn)
meas tran tz1  when d=0 rise=1  td=9n
meas tran tz41 when d=0 rise=41 td=9n
let f0_ghz = 40 / (tz41 - tz1) / 1e9
meas tran ppp pp v(tp) from=$&tz1 to=$&tz41
meas tran ppn pp v(tn) from=$&tz1 to=$&tz41
let swing_mv = min(ppp, ppn) / 2 * 1e3
echo "f0_ghz = $&f0_ghz"
echo "swing_mv = $&swing_mv"
.endc
.end
