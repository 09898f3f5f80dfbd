* Riolt injection block alone, driven at 0 dBm
* ==============================================================================
* core_inject.sp -- injection block on its own, 3f and peak current
* ==============================================================================
.include design/riolt_bias.spice
.include design/riolt_inject.spice
.include design/coils.spice

.param fin = 8e9
.param amp = 0.447
.csparam fin = {fin}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ven     en     0      0
* The oscillator is absent, so the servo's sense input EO is grounded and
* VBOSC sits at its upper limit, which no block here uses.
xbias  vdd  0  en  vbpp  vbinj  vbosc  vbbuf  0  riolt_bias

* ------------------------------------------------------------------------------
* 0 dBm input, 50 ohm per side, 100 ps ramp
* ------------------------------------------------------------------------------
bsp     sp     0      v = {amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
bsn     sn     0      v = -{amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
rsp     sp     inp    50
rsn     sn     inn    50

* ------------------------------------------------------------------------------
* Block, with node B on the transformer's source winding
* ------------------------------------------------------------------------------
* Without the push-push block the drive winding stays open at node A, so this
* is conventional injection. The collectors are held at the supply, so the
* current is read into a short circuit.
xinject inp    inn    tp     tn     b      fs     vbinj  0      riolt_inject
xxfmr   a      vdd    b      fs     riolt_transformer
vtp     vdd    tp     0
vtn     vdd    tn     0

.control
let tstep = 1 / (96 * fin)
let omega = 2 * pi * fin
save i(vtp) i(vtn) v(b) @n.xbias.xcore.xrdelta.nr1[ibody]
tran $&tstep 8n 6n 0.5p
let iref_ua = abs(mean(@n.xbias.xcore.xrdelta.nr1[ibody])) * 1e6
echo "iref_ua = $&iref_ua"
if iref_ua < 10
  echo "error: reference at its zero-current state, no figures"
  quit 1
end

* 16 whole input periods on a grid of 96 points each
linearize i(vtp) i(vtn) v(b)
let last = length(time) - 2
let tw = time[0, last]
let icp = i(vtp)[0, last]
let icn = i(vtn)[0, last]
let h3 = 2 * mean((icp - icn) / 2 * exp(-j(3 * omega * tw)))
let i3_ua = mag(h3) * 1e6
let iavg_ma = mean(icp + icn) * 1e3
* the two units of a side share its collector line
let ipeak_unit_ma = max(vecmax(icp), vecmax(icn)) / 2 * 1e3
let hb = 2 * mean(v(b)[0, last] * exp(-j(2 * omega * tw)))
let b2_mv = mag(hb) * 1e3
echo "i3_ua = $&i3_ua"
echo "iavg_ma = $&iavg_ma"
echo "ipeak_unit_ma = $&ipeak_unit_ma"
echo "b2_mv = $&b2_mv"
.endc
.end
