* Riolt push-push and injection pairs driven at -3, 0 and +3 dBm
* ==============================================================================
* pairs_driven.sp -- both pairs driven, EN on and off
* ==============================================================================
.include design/riolt_bias.spice
.include design/riolt_pushpush.spice
.include design/riolt_inject.spice
.include design/riolt_osc.spice
.include design/coils.spice
.include design/riolt.spice

.param fin   = 8e9
.param amp   = 0.447
.param en    = 1
.csparam fin = {fin}

* ------------------------------------------------------------------------------
* Supply, enable and bias
* ------------------------------------------------------------------------------
* The push-push feed has its own supply so that its current can be read.
vdd     vdd    0      {vdd}
vfeed   vddpp  0      {vdd}
ven     en     0      {en * vdd}
xbias   vdd    0      en     vbpp   vbinj  vbosc  vbbuf  eo     riolt_bias

* ------------------------------------------------------------------------------
* Input, 50 ohm per side, 100 ps ramp at zero
* ------------------------------------------------------------------------------
bsp     sp     0      v = {amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
bsn     sn     0      v = -{amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
rsp     sp     inp    50
rsn     sn     inn    50

* ------------------------------------------------------------------------------
* Pairs and transformer
* ------------------------------------------------------------------------------
xpushpush  inp  inn  a   fa   vbpp   vddpp  0  riolt_pushpush
xinject    inp  inn  tp  tn   b   fs   vbinj  0  riolt_inject
xxfmr      a    fa   b   fs                    riolt_transformer

* Wiring between blocks, from the top level; the buffer's side is absent
xwire   tp     tn     a      b      inp    inn    0      0      0      riolt_wiring

* ------------------------------------------------------------------------------
* Unit current sense
* ------------------------------------------------------------------------------
* The drawn blocks are simulated as extracted netlists, whose devices cannot
* be probed by name. A spare unit driven by copies of the terminal voltages of
* one unit on each side carries that unit's collector current. The copies
* only observe, so they load no node of the blocks.
ec1     sc1    0      a             0  1
eb1     sb1    0      xpushpush.b1  0  1
ee1     se1    0      xpushpush.e1a 0  1
vs1     sc1    qc1    0
xqs1    qc1    sb1    se1    0      npn13G2

ec2     sc2    0      a             0  1
eb2     sb2    0      xpushpush.b2  0  1
ee2     se2    0      xpushpush.e2a 0  1
vs2     sc2    qc2    0
xqs2    qc2    sb2    se2    0      npn13G2

ec3     sc3    0      tp            0  1
eb3     sb3    0      xinject.b1    0  1
ee3     se3    0      b             0  1
vs3     sc3    qc3    0
xqs3    qc3    sb3    se3    0      npn13G2

ec4     sc4    0      tn            0  1
eb4     sb4    0      xinject.b2    0  1
ee4     se4    0      b             0  1
vs4     sc4    qc4    0
xqs4    qc4    sb4    se4    0      npn13G2

* ------------------------------------------------------------------------------
* Tank, held at its DC level
* ------------------------------------------------------------------------------
* The oscillator and the tank coil set the DC level of the collectors through
* the real feed. The 1 nF from each side to ground is a bench short at RF, so
* the 3f current is read into a short circuit and the oscillator cannot start.
* Collector stress is judged on the whole core by the stress bench.
xosc    tankp  tankn  tf     vbosc  eo     vdd    0      riolt_osc
xtank   tankp  tankn  tf                          riolt_tank_coil
cshp    tankp  0      1n
cshn    tankn  0      1n

* The 3f current is read in series with each collector line.
vtp     tp     tankp  0
vtn     tn     tankn  0

.control
let tstep = 1 / (96 * fin)
let omega = 2 * pi * fin

* ------------------------------------------------------------------------------
* Short-circuit runs
* ------------------------------------------------------------------------------
* EN = 1 at -3, 0 and +3 dBm available, then EN = 0 at 0 dBm. Each run starts
* with the input's ramp and is read over the last 16 of 80 input periods on a
* grid of 96 points per period. The save list is set after every reset, because
* reset clears the device currents from it. No figure is printed unless the
* reference runs. The driven phase is that of the 2f tone at B against the
* inverse of the one at A, within -180 to 180 degrees.
* runs 1 to 4 in that order
foreach run 1 2 3 4
  if $run eq 1
    alterparam amp = 0.3164
    alterparam en = 1
  end
  if $run eq 2
    alterparam amp = 0.447
    alterparam en = 1
  end
  if $run eq 3
    alterparam amp = 0.6314
    alterparam en = 1
  end
  if $run eq 4
    alterparam amp = 0.447
    alterparam en = 0
  end
  reset
  save v(a) v(b) i(vtp) i(vtn) i(vfeed) v(tankp)
  save v(vbpp) v(vbinj) v(xpushpush.b1) v(xinject.b1)
  save i(vs1) i(vs2) i(vs3) i(vs4)
  save @n.xbias.xcore.xrdelta.nr1[ibody]
  tran $&tstep 10n 0 0.5p
  let iref_ua = mean(abs(@n.xbias.xcore.xrdelta.nr1[ibody])) * 1e6
  if iref_ua < 10
    echo "error: reference at its zero-current state, no figures"
    quit 1
  end
  set iref = "$&iref_ua"
  let q1 = i(vs1)
  let q2 = i(vs2)
  let q3 = i(vs3)
  let q4 = i(vs4)
  linearize v(a) v(b) i(vtp) i(vtn) i(vfeed) v(tankp) v(vbpp) v(vbinj) v(xpushpush.b1) v(xinject.b1) q1 q2 q3 q4
  let first = 64 * 96
  let last = 80 * 96 - 1
  let tw = time[first, last]
  let icp = -i(vtp)[first, last]
  let icn = -i(vtn)[first, last]
  let injection = (icp - icn) / 2
  let h3 = 2 * mean(injection * exp(-j(3 * omega * tw)))
  let i3 = mag(h3) * 1e6
  let i3phase = 180 / pi * ph(h3)
  let ha = 2 * mean(v(a)[first, last] * exp(-j(2 * omega * tw)))
  let hb = 2 * mean(v(b)[first, last] * exp(-j(2 * omega * tw)))
  let a2 = mag(ha)
  let b2 = mag(hb)
  let bmin = vecmin(v(b)[first, last])
  let amin = vecmin(v(a)[first, last])
  let iinj = mean(icp + icn) * 1e3
  let ipp = -mean(i(vfeed)[first, last]) * 1e3
  let ipeak = max(max(vecmax(q1[first, last]), vecmax(q2[first, last])), max(vecmax(q3[first, last]), vecmax(q4[first, last]))) * 1e3

  if $run eq 2
    set i3on = "$&i3"
    set phaseon = "$&i3phase"
    let driven = 180 / pi * ph(hb / (-ha))
    echo "iref_ua = $iref"
    echo "ipp_ma = $&ipp"
    echo "iinj_ma = $&iinj"
    echo "ipeak_unit_ma = $&ipeak"
    echo "a2_on_v = $&a2"
    echo "b2_on_v = $&b2"
    echo "xfmr_driven_phase_deg = $&driven"
    echo "b_min_on_v = $&bmin"
    echo "a_min_on_v = $&amin"
    let vbpp = mean(v(vbpp)[first, last])
    let vbinj = mean(v(vbinj)[first, last])
    let vtank = mean(v(tankp)[first, last])
    let droppp = (vbpp - mean(v(xpushpush.b1)[first, last])) * 1e3
    let dropinj = (vbinj - mean(v(xinject.b1)[first, last])) * 1e3
    echo "vbpp_v = $&vbpp"
    echo "vbinj_v = $&vbinj"
    echo "tank_dc_v = $&vtank"
    echo "base_drop_pp_mv = $&droppp"
    echo "base_drop_inj_mv = $&dropinj"
  end
  if $run eq 1
    set i3m3 = "$&i3"
    set ippm3 = "$&ipp"
    set iinjm3 = "$&iinj"
    echo "ipp_m3_ma = $&ipp"
    echo "iinj_m3_ma = $&iinj"
    echo "i3_on_m3_ua = $&i3"
    echo "ipeak_unit_m3_ma = $&ipeak"
    echo "b_min_m3_v = $&bmin"
  end
  if $run eq 3
    set ippp3 = "$&ipp"
    set iinjp3 = "$&iinj"
    echo "ipp_p3_ma = $&ipp"
    echo "iinj_p3_ma = $&iinj"
    echo "i3_on_p3_ua = $&i3"
    echo "ipeak_unit_p3_ma = $&ipeak"
    echo "b_min_p3_v = $&bmin"
  end
  if $run eq 4
    set i3off = "$&i3"
    echo "ipp_off_ma = $&ipp"
    echo "iinj_off_ma = $&iinj"
    echo "ipeak_unit_off_ma = $&ipeak"
    echo "a2_off_v = $&a2"
    echo "b2_off_v = $&b2"
    echo "b_min_off_v = $&bmin"
  end
end
let i3ratio = $i3on / $i3off
let i3offon = $i3off / $i3on
let i3growth = $i3on / $i3m3
echo "i3_on_ua = $i3on"
echo "i3_off_ua = $i3off"
echo "i3_ratio = $&i3ratio"
echo "i3_off_on = $&i3offon"
echo "i3_growth = $&i3growth"
echo "i3_phase_on_deg = $phaseon"

.endc
.end
