* Riolt push-push block alone, driven at 0 dBm
* ==============================================================================
* core_pushpush.sp -- push-push block on its own, 2f and peak current
* ==============================================================================
.include design/riolt_bias.spice
.include design/riolt_pushpush.spice
.include design/coils.spice

.param fin = 8e9
.param amp = 0.2236
.csparam fin = {fin}

* ------------------------------------------------------------------------------
* Supply and bias, enhancement on
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ven     en     0      {vdd}
* The oscillator is absent, so the servo's sense input EO is grounded and
* VBOSC sits at its upper limit, which no block here uses.
xbias  vdd  0  en  vbpp  vbinj  vbosc  vbbuf  0  riolt_bias

* ------------------------------------------------------------------------------
* 0 dBm input
* ------------------------------------------------------------------------------
* The 100 ohm termination sits in the injection block, which is absent here.
* The source is therefore the Thevenin equivalent of 0 dBm from 100 ohm into
* a 100 ohm differential load: 0.224 V peak per side behind 25 ohm.
bsp     sp     0      v = {amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
bsn     sn     0      v = -{amp} * sin(6.283185307 * {fin} * time) * min(1, time / 100p)
rsp     sp     inp    25
rsn     sn     inn    25

* ------------------------------------------------------------------------------
* Block on the transformer's drive winding, source winding open
* ------------------------------------------------------------------------------
xpush   inp    inn    a      fa     vbpp   vdd    0      riolt_pushpush
va      a      ax     0
xxfmr   ax     fa     b      0      riolt_transformer

.control
let tstep = 1 / (96 * fin)
let omega = 2 * pi * fin
save i(va) i(vdd) @n.xbias.xcore.xrdelta.nr1[ibody]
tran $&tstep 8n 6n 0.5p
let iref_ua = abs(mean(@n.xbias.xcore.xrdelta.nr1[ibody])) * 1e6
echo "iref_ua = $&iref_ua"
if iref_ua < 10
  echo "error: reference at its zero-current state, no figures"
  quit 1
end

linearize i(va)
let last = length(time) - 2
let tw = time[0, last]
let ia = -i(va)[0, last]
let h2 = 2 * mean(ia * exp(-j(2 * omega * tw)))
let i2_ua = mag(h2) * 1e6
let iavg_ma = mean(ia) * 1e3
* the sides conduct in turn, two units each, so a unit takes half the peak
let ipeak_unit_ma = vecmax(ia) / 2 * 1e3
echo "i2_ua = $&i2_ua"
echo "iavg_ma = $&iavg_ma"
echo "ipeak_unit_ma = $&ipeak_unit_ma"
.endc
.end
