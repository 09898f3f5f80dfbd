Riolt free-running core per trim code
* ==============================================================================
* osc_free.sp -- free-running frequency and swing per trim code
* ==============================================================================
.include bench/core.inc

* Input at rest, so the core free-runs from the seeded tank noise of top.inc
.param f_in = 8e9  t_on = 1  amp = 0
.param en0 = 1  en = 1  t_en = 1n
.param trim1 = 0  trim0 = 1
.param t_trim = 1  dt_trim = 1n

vsupply  vdd 0  {vdd}
.include bench/top.inc

.control
set tankmin  = 1e9
set outmin   = 1e9
set isupmax  = 0
set vcemax   = 0
set offbest  = 1e9
set codebest = none
set failed   = 0

foreach code 00 01 10 11
  if $code = 00
    alterparam trim1 = 0
    alterparam trim0 = 0
  end
  if $code = 01
    alterparam trim1 = 0
    alterparam trim0 = 1
  end
  if $code = 10
    alterparam trim1 = 1
    alterparam trim0 = 0
  end
  if $code = 11
    alterparam trim1 = 1
    alterparam trim0 = 1
  end
  * reset drops the save list, so it is given again for every code
  reset
  save v(xdut.tp) v(xdut.tn) v(loadp) v(loadn) v(xdut.cp) v(xdut.cn)
  save v(xdut.eo) v(xdut.xbuffer.empa) v(xdut.xbuffer.emna) v(xdut.vbosc) v(xdut.vbbuf)
  save i(vsupply) @n.xdut.xbias.xcore.xrdelta.nr1[ibody]
  tran 0.5p 10n 0 0.5p

  * ---- frequency from 40 whole periods after 7 ns ----
  let d = v(xdut.tp) - v(xdut.tn)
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

    * ---- coherent DFT over the same 40 periods ----
    let w   = 2*pi*f0*time
    let xtp = v(xdut.tp)*cos(w)
    let ytp = v(xdut.tp)*sin(w)
    let xtn = v(xdut.tn)*cos(w)
    let ytn = v(xdut.tn)*sin(w)
    let xop = v(loadp)*cos(w)
    let yop = v(loadp)*sin(w)
    let xon = v(loadn)*cos(w)
    let yon = v(loadn)*sin(w)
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

    * ---- envelope drift between the first and last 5 periods ----
    meas tran ppa pp v(xdut.tp) from=$&tz1  to=$&tz6
    meas tran ppb pp v(xdut.tp) from=$&tz36 to=$&tz41

    * ---- supply current and Vce ----
    * Block currents are not read, because the drawn blocks are simulated as
    * extracted netlists whose devices are renumbered.
    let vc5 = v(xdut.tp) - v(xdut.eo)
    let vc6 = v(xdut.tn) - v(xdut.eo)
    * each buffer emitter is a net of its own, so the A units stand for their sides
    let vc7 = v(xdut.cp) - v(xdut.xbuffer.empa)
    let vc8 = v(xdut.cn) - v(xdut.xbuffer.emna)
    meas tran isupa avg i(vsupply) from=$&tz1 to=$&tz41
    meas tran vce5 max vc5 from=$&tz1 to=$&tz41
    meas tran vce6 max vc6 from=$&tz1 to=$&tz41
    meas tran vce7 max vc7 from=$&tz1 to=$&tz41
    meas tran vce8 max vc8 from=$&tz1 to=$&tz41

    * ---- worse side and highest Vce ----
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
    let isup = 1000*abs(isupa)
    let off = 100*abs(f0/24e9 - 1)
    echo "f0_{$code}_ghz = $&fg"
    echo "tank_{$code}_mv = $&tank"
    echo "out_{$code}_mv = $&out"
    echo "isupply_{$code}_ma = $&isup"
    echo "vce_{$code}_v = $&vce"
    echo "envelope_{$code}_pct = $&env"

    if tank < $tankmin
      set tankmin = $&tank
    end
    if out < $outmin
      set outmin = $&out
    end
    if isup > $isupmax
      set isupmax = $&isup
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

* ---- summary and the bias it ran on ----
if $failed = 0
  meas tran vbo   avg v(xdut.vbosc) from=9n to=10n
  meas tran vbb   avg v(xdut.vbbuf) from=9n to=10n
  meas tran irefa avg @n.xdut.xbias.xcore.xrdelta.nr1[ibody] from=9n to=10n
  let iref = 1e6*abs(irefa)
  echo "tank_mv = $tankmin"
  echo "out_mv = $outmin"
  echo "isupply_ma = $isupmax"
  echo "vce_max_v = $vcemax"
  echo "nearest code $codebest"
  echo "offset_pct = $offbest"
  echo "vbosc_v = $&vbo"
  echo "vbbuf_v = $&vbb"
  echo "iref_ua = $&iref"
end
.endc

.end
