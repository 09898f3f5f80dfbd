Riolt free-running oscillator with band trim and buffer
* ==============================================================================
* osc_free.sp -- free-running frequency and swing per trim code
* ==============================================================================

.include design/coils.spice

.param bit1 = 0
.param bit0 = 1

* ------------------------------------------------------------------------------
* Supplies, one a block
* ------------------------------------------------------------------------------
VDDO   vddo   0      {vdd}
VDDT   vddt   0      {vdd}
VDDB   vddb   0      {vdd}
VDDR   vddr   0      {vdd}

* ------------------------------------------------------------------------------
* Bias stand-ins
* ------------------------------------------------------------------------------
* VBOSC: unit replica at 160 uA with 4 R_E in its emitter
IBOSC  vddr   vbosc  160u
XQRO   vbosc  vbosc  ero    0    npn13G2
XRRO1  ero    ero2   0      rppd  w=2u   l=0.89u
XRRO2  ero2   ero3   0      rppd  w=2u   l=0.89u
XRRO3  ero3   ero4   0      rppd  w=2u   l=0.89u
XRRO4  ero4   0      0      rppd  w=2u   l=0.89u

* VBBUF: unit replica at 0.8 mA with 2 R_E in its emitter
IBBUF  vddr   vbbuf  0.8m
XQRB   vbbuf  vbbuf  erb    0    npn13G2
XRRB1  erb    erb2   0      rppd  w=10u  l=0.5u
XRRB2  erb2   0      0      rppd  w=10u  l=0.5u

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
VT1    trim1  0      {bit1*vdd}
VT0    trim0  0      {bit0*vdd}

* ------------------------------------------------------------------------------
* Blocks and coils
* ------------------------------------------------------------------------------
xosc      tp tn tf vbosc vddo 0                   riolt_osc
xtrim     tp tn trim1 trim0 vddt 0                riolt_trim
xbuffer   tp tn cp cn fb outp outn vbbuf vddb 0   riolt_buffer
xtank     tp tn tf                                riolt_tank_coil
xoutcoils cp cn fb outp outn 0                    riolt_output_coils

* Top-level wires, and the injection pair's collectors
xwtp      tp   0  cparasitic c=15f
xwtn      tn   0  cparasitic c=15f
xwcp      cp   0  cparasitic c=5f
xwcn      cn   0  cparasitic c=5f
xinjp     tp   0  cparasitic c=8f
xinjn     tn   0  cparasitic c=8f

* ------------------------------------------------------------------------------
* Loads and start-up kick
* ------------------------------------------------------------------------------
CLP    outp   lp     2p
RLP    lp     0      150
CLN    outn   ln     2p
RLN    ln     0      150

* A fixed 20 uA, 20 ps differential pulse breaks the symmetry
IKICK  tp     tn     pwl(0 0 10p 20u 20p 0)

.control
save v(tp) v(tn) v(outp) v(outn) v(cp) v(cn) v(xosc.eo) v(xbuffer.emp) v(xbuffer.emn) i(vddo) i(vddb) v(vbosc) v(vbbuf)
set tankmin = 1e9
set outmin  = 1e9
set ioscmax = 0
set ibufmax = 0
set vcemax  = 0
set offbest = 1e9
set codebest = none
set failed = 0

foreach code 00 01 10 11
  if $code = 00
    alterparam bit1 = 0
    alterparam bit0 = 0
  end
  if $code = 01
    alterparam bit1 = 0
    alterparam bit0 = 1
  end
  if $code = 10
    alterparam bit1 = 1
    alterparam bit0 = 0
  end
  if $code = 11
    alterparam bit1 = 1
    alterparam bit0 = 1
  end
  reset
  tran 0.5p 10n 0 0.5p

  * frequency from 40 whole periods after 7 ns
  let d = v(tp) - v(tn)
  let tz1  = -1
  let tz6  = -1
  let tz36 = -1
  let tz41 = -1
  meas tran tz1  when d=0 rise=1  td=7n
  meas tran tz6  when d=0 rise=6  td=7n
  meas tran tz36 when d=0 rise=36 td=7n
  meas tran tz41 when d=0 rise=41 td=7n
  if tz1 > 0
  if tz41 > tz1
    let f0 = 40/(tz41 - tz1)

    * coherent DFT over the same 40 periods
    let w   = 2*pi*f0*time
    let xtp = v(tp)*cos(w)
    let ytp = v(tp)*sin(w)
    let xtn = v(tn)*cos(w)
    let ytn = v(tn)*sin(w)
    let xop = v(outp)*cos(w)
    let yop = v(outp)*sin(w)
    let xon = v(outn)*cos(w)
    let yon = v(outn)*sin(w)
    meas tran ixtp integ xtp from=$&tz1 to=$&tz41
    meas tran iytp integ ytp from=$&tz1 to=$&tz41
    meas tran ixtn integ xtn from=$&tz1 to=$&tz41
    meas tran iytn integ ytn from=$&tz1 to=$&tz41
    meas tran ixop integ xop from=$&tz1 to=$&tz41
    meas tran iyop integ yop from=$&tz1 to=$&tz41
    meas tran ixon integ xon from=$&tz1 to=$&tz41
    meas tran iyon integ yon from=$&tz1 to=$&tz41
    let atp = 2*f0/40*sqrt(ixtp^2 + iytp^2)
    let atn = 2*f0/40*sqrt(ixtn^2 + iytn^2)
    let aop = 2*f0/40*sqrt(ixop^2 + iyop^2)
    let aon = 2*f0/40*sqrt(ixon^2 + iyon^2)

    * envelope drift between the first and last 5 periods
    meas tran ppa pp v(tp) from=$&tz1  to=$&tz6
    meas tran ppb pp v(tp) from=$&tz36 to=$&tz41

    * currents and Vce
    let iosc = -i(vddo)
    let ibuf = -i(vddb)
    let vc5 = v(tp) - v(xosc.eo)
    let vc6 = v(tn) - v(xosc.eo)
    let vc7 = v(cp) - v(xbuffer.emp)
    let vc8 = v(cn) - v(xbuffer.emn)
    meas tran iosca avg iosc from=$&tz1 to=$&tz41
    meas tran ibufa avg ibuf from=$&tz1 to=$&tz41
    meas tran vce5 max vc5 from=$&tz1 to=$&tz41
    meas tran vce6 max vc6 from=$&tz1 to=$&tz41
    meas tran vce7 max vc7 from=$&tz1 to=$&tz41
    meas tran vce8 max vc8 from=$&tz1 to=$&tz41

    * worse side and highest Vce
    let tank = 1000*atp
    if atn < atp
      let tank = 1000*atn
    end
    let out = 1000*aop
    if aon < aop
      let out = 1000*aon
    end
    let vce = vce5
    if vce6 > vce
      let vce = vce6
    end
    if vce7 > vce
      let vce = vce7
    end
    if vce8 > vce
      let vce = vce8
    end
    let fg  = f0/1e9
    let env = 100*(ppb/ppa - 1)
    let io  = 1000*iosca
    let ib  = 1000*ibufa
    let off = 100*abs(f0/24e9 - 1)
    echo "f0_{$code}_ghz = $&fg"
    echo "tank_{$code}_mv = $&tank"
    echo "out_{$code}_mv = $&out"
    echo "iosc_{$code}_ma = $&io"
    echo "ibuf_{$code}_ma = $&ib"
    echo "vce_{$code}_v = $&vce"
    echo "envelope_{$code}_pct = $&env"

    if tank < $tankmin
      set tankmin = $&tank
    end
    if out < $outmin
      set outmin = $&out
    end
    if io > $ioscmax
      set ioscmax = $&io
    end
    if ib > $ibufmax
      set ibufmax = $&ib
    end
    if vce > $vcemax
      set vcemax = $&vce
    end
    if off < $offbest
      set offbest = $&off
      set codebest = c$code
    end
  else
    echo "code $code: no oscillation found"
    set failed = 1
  end
  else
    echo "code $code: no oscillation found"
    set failed = 1
  end
end

let vbo = v(vbosc)[0]
let vbb = v(vbbuf)[0]
if $failed = 0
  echo "tank_mv = $tankmin"
  echo "out_mv = $outmin"
  echo "iosc_ma = $ioscmax"
  echo "ibuf_ma = $ibufmax"
  echo "vce_max_v = $vcemax"
  echo "nearest code $codebest"
  echo "offset_pct = $offbest"
end
echo "vbosc_v = $&vbo"
echo "vbbuf_v = $&vbb"
.endc

.end
