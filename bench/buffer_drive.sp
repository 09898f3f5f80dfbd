Riolt buffer driven from a tank-like source
* ==============================================================================
* buffer_drive.sp -- output buffer under a 0.2 V tank drive
* ==============================================================================

.include design/riolt_bias.spice
.include design/riolt_buffer.spice
.include design/coils.spice
.include design/riolt.spice

.param fd    = 24e9
.param drive = 0.2

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
VDDB   vddb   0      {vdd}
VDDR   vddr   0      {vdd}
* The oscillator is absent, so the servo's sense input EO is grounded and
* VBOSC sits at its upper limit, which no block here uses.
xbias  vddr  0  vddr  vbpp  vbinj  vbosc  vbbuf  0  riolt_bias

* ------------------------------------------------------------------------------
* Tank-like drive
* ------------------------------------------------------------------------------
* The drive rides on the supply, at the top of the tank feed. The buffer bases
* are AC-coupled, so the tank's DC level only sets the bias across XCCP and
* XCCN, and the bench holds no copy of it.
VTP    tpd    vddb   dc 0  sin(0 {drive}  {fd})
VTN    tnd    vddb   dc 0  sin(0 {-drive} {fd})
RTP    tpd    tp     1
RTN    tnd    tn     1

* ------------------------------------------------------------------------------
* Buffer, coils and loads
* ------------------------------------------------------------------------------
xbuffer   tp tn cp cn fb outp outn vbbuf vddb 0   riolt_buffer
xoutcoils cp cn fb outp outn 0                    riolt_output_coils
xwire     tp   tn  0  0  0  0  cp  cn  0    riolt_wiring

CLP    outp   lp     2p
RLP    lp     0      150
CLN    outn   ln     2p
RLN    ln     0      150

.control
set outmin = 1e9
set h2max  = -1e9
set imax   = 0
set vcemax = 0
set vbcmax = -1e9

foreach tag 237 243
  let f = $tag*1e8
  alterparam fd = $&f
  reset
  save v(outp) v(outn) v(cp) v(cn) v(xbuffer.empa) v(xbuffer.emna) v(xbuffer.bp) v(xbuffer.bn) i(vddb) v(vbbuf)
  save @n.xbias.xcore.xrdelta.nr1[ibody]
  tran 0.25p 4n 0 0.5p

  * The reference must be running and the run complete before any figure.
  let iref_ua = abs(@n.xbias.xcore.xrdelta.nr1[ibody][0]) * 1e6
  let tend = time[length(time) - 1]
  if iref_ua < 10
    echo "error: reference at its zero-current state, no buffer figures"
    quit 1
  end
  if tend < 4n - 1p
    echo "error: transient stopped early, no buffer figures"
    quit 1
  end
  let t1 = 4n
  let t0 = t1 - 40/f
  let w  = 2*pi*f*time

  * coherent DFT over 40 periods
  let xp1 = v(outp)*cos(w)
  let yp1 = v(outp)*sin(w)
  let xn1 = v(outn)*cos(w)
  let yn1 = v(outn)*sin(w)
  let xp2 = v(outp)*cos(2*w)
  let yp2 = v(outp)*sin(2*w)
  let xn2 = v(outn)*cos(2*w)
  let yn2 = v(outn)*sin(2*w)
  meas tran ixp1 integ xp1 from=$&t0 to=$&t1
  meas tran iyp1 integ yp1 from=$&t0 to=$&t1
  meas tran ixn1 integ xn1 from=$&t0 to=$&t1
  meas tran iyn1 integ yn1 from=$&t0 to=$&t1
  meas tran ixp2 integ xp2 from=$&t0 to=$&t1
  meas tran iyp2 integ yp2 from=$&t0 to=$&t1
  meas tran ixn2 integ xn2 from=$&t0 to=$&t1
  meas tran iyn2 integ yn2 from=$&t0 to=$&t1
  let a1p = 2*f/40*sqrt(ixp1^2 + iyp1^2)
  let a1n = 2*f/40*sqrt(ixn1^2 + iyn1^2)
  let a2p = 2*f/40*sqrt(ixp2^2 + iyp2^2)
  let a2n = 2*f/40*sqrt(ixn2^2 + iyn2^2)

  * current, stress and saturation, Vce read on each side's A unit, whose
  * emitter is a net of its own
  let ibuf = -i(vddb)
  let vcep = v(cp) - v(xbuffer.empa)
  let vcen = v(cn) - v(xbuffer.emna)
  let vbcp = v(xbuffer.bp) - v(cp)
  let vbcn = v(xbuffer.bn) - v(cn)
  meas tran iavg  avg ibuf from=$&t0 to=$&t1
  meas tran vcep1 max vcep from=$&t0 to=$&t1
  meas tran vcen1 max vcen from=$&t0 to=$&t1
  meas tran vbcp1 max vbcp from=$&t0 to=$&t1
  meas tran vbcn1 max vbcn from=$&t0 to=$&t1

  * worse side
  let out = 1000*a1p
  if a1n < a1p
    let out = 1000*a1n
  end
  let h2 = 20*log10(a2p/a1p)
  if a2n/a1n > a2p/a1p
    let h2 = 20*log10(a2n/a1n)
  end
  let vce = vcep1
  if vcen1 > vcep1
    let vce = vcen1
  end
  let vbc = vbcp1
  if vbcn1 > vbcp1
    let vbc = vbcn1
  end
  let ima = 1000*iavg
  echo "out_{$tag}_mv = $&out"
  echo "h2_{$tag}_dbc = $&h2"
  echo "ibuf_{$tag}_ma = $&ima"
  echo "vce_buf_{$tag}_v = $&vce"

  if out < $outmin
    set outmin = $&out
  end
  if h2 > $h2max
    set h2max = $&h2
  end
  if ima > $imax
    set imax = $&ima
  end
  if vce > $vcemax
    set vcemax = $&vce
  end
  if vbc > $vbcmax
    set vbcmax = $&vbc
  end
end

let vb = v(vbbuf)[0]
echo "out_mv = $outmin"
echo "h2_dbc = $h2max"
echo "ibuf_ma = $imax"
echo "vce_buf_v = $vcemax"
echo "vbc_buf_v = $vbcmax"
echo "vbbuf_v = $&vb"
.endc

.end
