* Riolt pair servo loop gain by Tian's double injection
* ==============================================================================
* servo_loop.sp -- loop gain of each pair servo at rest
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
xbias   vdd    0      en     vbppo  vbinjo vbosco vbbuf  fa     fs     eo     riolt_bias

* ------------------------------------------------------------------------------
* Loop breaks
* ------------------------------------------------------------------------------
* Each break sits on the base bias line between the servo and its pair. Both
* keep DC: the sources are 0 V and carry no DC current.
vbrpp   vbpp   vbppo  dc 0  ac 0
ibrpp   0      vbppo  dc 0  ac 0
vbrinj  vbinj  vbinjo dc 0  ac 0
ibrinj  0      vbinjo dc 0  ac 0
vbros   vbosc  vbosco dc 0  ac 0
ibros   0      vbosco dc 0  ac 0

* ------------------------------------------------------------------------------
* Input at rest, pairs and transformer
* ------------------------------------------------------------------------------
* The servo holds the same average current at rest as driven, so the loop is
* judged at its rest operating point.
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
* Four AC runs, a voltage and a current injection at each break. The margin
* is read at the first fall through 0 dB, or where the phase comes closest to
* -180 degrees if the gain never falls below 0 dB.
.control
save v(vbpp) v(vbppo) v(vbinj) v(vbinjo) v(vbosc) v(vbosco) i(vbrpp) i(vbrinj) i(vbros) @n.xbias.xcore.xrdelta.nr1[ibody]
op
let iref_ua = abs(@n.xbias.xcore.xrdelta.nr1[ibody]) * 1e6
if iref_ua < 10
  echo "error: reference at its zero-current state, no loop figures"
  quit 1
end
echo "iref_ua = $&iref_ua"

alter @vbrpp[acmag] = 1
ac dec 40 10k 100g
alter @vbrpp[acmag] = 0
alter @ibrpp[acmag] = 1
ac dec 40 10k 100g
alter @ibrpp[acmag] = 0
alter @vbrinj[acmag] = 1
ac dec 40 10k 100g
alter @vbrinj[acmag] = 0
alter @ibrinj[acmag] = 1
ac dec 40 10k 100g
alter @ibrinj[acmag] = 0
alter @vbros[acmag] = 1
ac dec 40 10k 100g
alter @vbros[acmag] = 0
alter @ibros[acmag] = 1
ac dec 40 10k 100g

* Middlebrook's return ratios combined as in Tian's method, one loop a pass
let pm_deg = 360
foreach loop 1 2 3
  if $loop = 1
    let tv = -ac1.v(vbppo) / ac1.v(vbpp)
    let ix = -ac2.i(vbrpp)
    set name = pp
  end
  if $loop = 2
    let tv = -ac3.v(vbinjo) / ac3.v(vbinj)
    let ix = -ac4.i(vbrinj)
    set name = inj
  end
  if $loop = 3
    let tv = -ac5.v(vbosco) / ac5.v(vbosc)
    let ix = -ac6.i(vbros)
    set name = osc
  end
  let ti      = -(ix - 1) / ix
  let gain    = (tv * ti - 1) / (tv + ti + 2)
  let gain_db = db(gain)
  let phase   = 180 / pi * cph(gain)
  let t0_db   = gain_db[0]
  if t0_db < 0
    echo "error: loop $name has no gain at DC, no figures"
    quit 1
  end
  meas ac ugf  when gain_db=0 fall=1
  meas ac phu  find phase at=ugf
  let pm      = 180 + phu
  let ugf_mhz = ugf / 1e6
  echo "t0_{$name}_db = $&t0_db"
  echo "ugf_{$name}_mhz = $&ugf_mhz"
  echo "pm_{$name}_deg = $&pm"
  if pm < pm_deg
    let pm_deg = pm
  end
end
echo "pm_deg = $&pm_deg"
.endc

.end
