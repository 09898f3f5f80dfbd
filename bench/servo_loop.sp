* Riolt oscillator servo loop gain by Tian's double injection
* ==============================================================================
* servo_loop.sp -- loop gain of the oscillator's current servo at rest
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
vdd     vdd    0      {vdd}
ven     en     0      {vdd}
xbias  vdd  0  en  vbpp  vbinj  vbosco  vbbuf  eo  riolt_bias

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The break sits on the base bias line between the servo and the oscillator.
* It keeps DC: the source is 0 V and carries no DC current.
vbros   vbosc  vbosco dc 0  ac 0
ibros   0      vbosco dc 0  ac 0

* ------------------------------------------------------------------------------
* Input at rest, pairs and transformer
* ------------------------------------------------------------------------------
rsp     inp    0      50
rsn     inn    0      50
xpushpush  inp  inn  a   fa   vbpp   vdd    0  riolt_pushpush
xinject    inp  inn  tp  tn   b   fs   vbinj  0  riolt_inject
xxfmr      a    fa   b   fs                    riolt_transformer
xwire   tp     tn     a      b      inp    inn    0      0      0      riolt_wiring

* Tank at its DC level, as in the driven bench
xosc    tp     tn     tf     vbosc  eo     vdd    0      riolt_osc
xtank   tp     tn     tf                          riolt_tank_coil
cshp    tp     0      1n
cshn    tn     0      1n

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* Two AC runs, a voltage and a current injection at the break. The margin is
* read where the gain first falls through 0 dB.
.control
save v(vbosc) v(vbosco) i(vbros) @n.xbias.xcore.xrdelta.nr1[ibody]
op
let iref_ua = abs(@n.xbias.xcore.xrdelta.nr1[ibody]) * 1e6
if iref_ua < 10
  echo "error: reference at its zero-current state, no loop figures"
  quit 1
end
echo "iref_ua = $&iref_ua"

alter @vbros[acmag] = 1
ac dec 40 10k 100g
alter @vbros[acmag] = 0
alter @ibros[acmag] = 1
ac dec 40 10k 100g

* Middlebrook's return ratios combined as in Tian's method
let tv      = -ac1.v(vbosco) / ac1.v(vbosc)
let ix      = -ac2.i(vbros)
let ti      = -(ix - 1) / ix
let gain    = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(gain)
let phase   = 180 / pi * cph(gain)
let t0_db   = gain_db[0]
if t0_db < 0
  echo "error: the loop has no gain at DC, no figures"
  quit 1
end
meas ac f_unity  when gain_db=0 fall=1
meas ac ph_unity find phase at=f_unity
let pm_deg  = 180 + ph_unity
let ugf_mhz = f_unity / 1e6
echo "t0_db = $&t0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
