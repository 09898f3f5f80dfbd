* Riolt push-push and injection pairs driven at 0 dBm
* ==============================================================================
* pairs_driven.sp -- both pairs driven at 0 dBm, EN on and off
* ==============================================================================
.include design/coils.spice

.param ibpp  = 4u
.param ibinj = 10u
.param fin   = 8e9
.param amp   = 0.447
.param en    = 1
.param swing = 0
.param phase = 0
.csparam fin = {fin}

* ------------------------------------------------------------------------------
* Supply and bias stand-ins
* ------------------------------------------------------------------------------
* With EN = 0 the VBPP replica current stops and the node is pulled to ground,
* as riolt_bias does.
vdd     vdd    0      {vdd}
vfeed   vddpp  0      {vdd}
ipp     vdd    vbpp   {ibpp * en}
xqrpp   vbpp   vbpp   erpp   0      npn13G2
xrrpp   erpp   0      0      rppd   w=3.33u  l=0.5u
rpd     vbpp   0      {en > 0.5 ? 1e12 : 100}
iinj    vdd    vbinj  {ibinj}
xqrinj  vbinj  vbinj  0      0      npn13G2

* ------------------------------------------------------------------------------
* 0 dBm input, 50 ohm per side, 100 ps ramp
* ------------------------------------------------------------------------------
bsp     sp     0      v = {amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
bsn     sn     0      v = -{amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
rsp     sp     inp    50
rsn     sn     inn    50

* ------------------------------------------------------------------------------
* Pairs and transformer
* ------------------------------------------------------------------------------
xpushpush  inp  inn  a   fa   vbpp   vddpp  0  riolt_pushpush
xinject    inp  inn  tp  tn   b      vbinj  0  riolt_inject
xxfmr      a    fa   b   0                     riolt_transformer

* Top-level wire loads
xwa     a      0      cparasitic  c=8f
xwb     b      0      cparasitic  c=8f
xwinp   inp    0      cparasitic  c=10f
xwinn   inn    0      cparasitic  c=10f

* ------------------------------------------------------------------------------
* Tank stand-in
* ------------------------------------------------------------------------------
* The collectors are held at VDD - 0.2 V, so the 3f current is read into a
* short circuit. The stress runs add the locked 0.2 V tank swing at 3f.
btp     tp     0      v = {vdd - 0.2} - {swing} * cos(3 * 6.283185307 * {fin} * time + {phase} * 3.14159265 / 180) * min(1, time / 100p)
btn     tn     0      v = {vdd - 0.2} + {swing} * cos(3 * 6.283185307 * {fin} * time + {phase} * 3.14159265 / 180) * min(1, time / 100p)

.control
let tstep = 1 / (96 * fin)
let omega = 2 * pi * fin

* ------------------------------------------------------------------------------
* Short-circuit runs, EN = 1 then EN = 0
* ------------------------------------------------------------------------------
* Each run settles for 48 input periods and is read over the last 16, on a
* grid of 96 points per period. The save list is set after every reset,
* because reset clears the device currents from it.
foreach state 1 0
  alterparam en = $state
  alterparam swing = 0
  reset
  save v(a) v(b) i(btp) i(btn) i(vfeed)
  save v(vbpp) v(vbinj) v(xpushpush.b1) v(xinject.b1)
  save @q.xpushpush.xq1a.qnpn13g2[ic] @q.xpushpush.xq2a.qnpn13g2[ic]
  save @q.xinject.xq3a.qnpn13g2[ic] @q.xinject.xq4a.qnpn13g2[ic]
  tran $&tstep 8n 6n 0.5p
  let q1 = @q.xpushpush.xq1a.qnpn13g2[ic]
  let q2 = @q.xpushpush.xq2a.qnpn13g2[ic]
  let q3 = @q.xinject.xq3a.qnpn13g2[ic]
  let q4 = @q.xinject.xq4a.qnpn13g2[ic]
  linearize v(a) v(b) i(btp) i(btn) i(vfeed) v(vbpp) v(vbinj) v(xpushpush.b1) v(xinject.b1) q1 q2 q3 q4
  let last = length(time) - 2
  let tw = time[0, last]
  let icp = -i(btp)[0, last]
  let icn = -i(btn)[0, last]
  let injection = (icp - icn) / 2
  let h3 = 2 * mean(injection * exp(-j(3 * omega * tw)))
  let i3 = mag(h3) * 1e6
  let i3phase = 180 / pi * ph(h3)
  let ha = 2 * mean(v(a)[0, last] * exp(-j(2 * omega * tw)))
  let hb = 2 * mean(v(b)[0, last] * exp(-j(2 * omega * tw)))
  let a2 = mag(ha)
  let b2 = mag(hb)
  let bmin = vecmin(v(b)[0, last])
  let amin = vecmin(v(a)[0, last])
  let iinj = mean(icp + icn) * 1e3
  let ipp = -mean(i(vfeed)[0, last]) * 1e3
  let ipeak = max(max(vecmax(q1), vecmax(q2)), max(vecmax(q3), vecmax(q4))) * 1e3
  if $state eq 1
    set i3on = "$&i3"
    set phaseon = "$&i3phase"
    echo "ipp_ma = $&ipp"
    echo "iinj_ma = $&iinj"
    echo "ipeak_unit_ma = $&ipeak"
    echo "a2_on_v = $&a2"
    echo "b2_on_v = $&b2"
    echo "b_min_on_v = $&bmin"
    echo "a_min_on_v = $&amin"
    let vbpp = mean(v(vbpp)[0, last])
    let vbinj = mean(v(vbinj)[0, last])
    let droppp = (vbpp - mean(v(xpushpush.b1)[0, last])) * 1e3
    let dropinj = (vbinj - mean(v(xinject.b1)[0, last])) * 1e3
    echo "vbpp_v = $&vbpp"
    echo "vbinj_v = $&vbinj"
    echo "base_drop_pp_mv = $&droppp"
    echo "base_drop_inj_mv = $&dropinj"
  else
    set i3off = "$&i3"
    set phaseoff = "$&i3phase"
    echo "iinj_off_ma = $&iinj"
    echo "ipeak_unit_off_ma = $&ipeak"
    echo "a2_off_v = $&a2"
    echo "b2_off_v = $&b2"
    echo "b_min_off_v = $&bmin"
  end
end
let i3ratio = $i3on / $i3off
echo "i3_on_ua = $i3on"
echo "i3_off_ua = $i3off"
echo "i3_ratio = $&i3ratio"
echo "i3_phase_on_deg = $phaseon"

* ------------------------------------------------------------------------------
* Stress runs with the locked tank swing
* ------------------------------------------------------------------------------
* The tank voltage falls where the injection current peaks, and the lock
* phase moves by up to 30 degrees at the band edges.
set vcemax = 0
set vbcmax = -1
foreach state 1 0
  if $state eq 1
    set centre = $phaseon
  else
    set centre = $phaseoff
  end
  foreach offset -30 0 30
    let tankphase = $centre + $offset
    alterparam en = $state
    alterparam swing = 0.2
    alterparam phase = $&tankphase
    reset
    save v(a) v(b) v(tp) v(tn) v(xpushpush.e1) v(xpushpush.e2)
    save v(xpushpush.b1) v(xpushpush.b2) v(xinject.b1) v(xinject.b2)
    tran $&tstep 8n 6n 0.5p
    linearize v(a) v(b) v(tp) v(tn) v(xpushpush.b1) v(xpushpush.b2) v(xpushpush.e1) v(xpushpush.e2) v(xinject.b1) v(xinject.b2)
    let vce1 = vecmax(v(a) - v(xpushpush.e1))
    let vce2 = vecmax(v(a) - v(xpushpush.e2))
    let vce3 = vecmax(v(tp) - v(b))
    let vce4 = vecmax(v(tn) - v(b))
    let vce = max(max(vce1, vce2), max(vce3, vce4))
    let vbc1 = vecmax(v(xpushpush.b1) - v(a))
    let vbc2 = vecmax(v(xpushpush.b2) - v(a))
    let vbc3 = vecmax(v(xinject.b1) - v(tp))
    let vbc4 = vecmax(v(xinject.b2) - v(tn))
    let vbc = max(max(vbc1, vbc2), max(vbc3, vbc4))
    if vce gt $vcemax
      set vcemax = "$&vce"
    end
    if vbc gt $vbcmax
      set vbcmax = "$&vbc"
    end
  end
end
echo "vce_pairs_v = $vcemax"
echo "vbc_forward_v = $vbcmax"
.endc
.end
