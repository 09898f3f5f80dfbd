* riolt_bias loop gains by Tian's double injection
* ==============================================================================
* bias_loop.sp -- loop gains of the reference and the flat current
* ==============================================================================
.include design/riolt_bias.spice

* ------------------------------------------------------------------------------
* Supply and block
* ------------------------------------------------------------------------------
vdd     vdd    0  {vdd}

xcore   vdd  0  vbbuf  gate  drain  flat  fy  fyg  riolt_bias_core

* ------------------------------------------------------------------------------
* Loop break
* ------------------------------------------------------------------------------
* The break sits on the PMOS diode connection, which every loop of the
* reference passes. It keeps DC: vbreak is 0 V and ibreak carries no DC.
vbreak  gate   drain  dc 0  ac 1
ibreak  0      drain  dc 0  ac 0

* The flat loop is broken at its NMOS diode connection, the same way
vfbrk   fyg    fy     dc 0  ac 0
ifbrk   0      fy     dc 0  ac 0

* ------------------------------------------------------------------------------
* Run and figures
* ------------------------------------------------------------------------------
* The operating point must be the running state, so the reference current is
* checked before any figure is printed.
.control
save v(gate) v(drain) i(vbreak) v(fy) v(fyg) i(vfbrk)
save @n.xcore.xrdelta.nr1[ibody] @n.xcore.xrctat.xr.nr1[ibody]
op
let iref_ua  = abs(@n.xcore.xrdelta.nr1[ibody]) * 1e6
let ictat_ua = abs(@n.xcore.xrctat.xr.nr1[ibody]) * 1e6
print iref_ua ictat_ua
if iref_ua < 10
  echo "error: reference at its zero-current state, no loop figures"
  quit 1
end
if ictat_ua < 10
  echo "error: flat current at its zero-current state, no loop figures"
  quit 1
end

ac dec 40 1k 100g
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 40 1k 100g

* Middlebrook's voltage and current return ratios, combined as in Tian's method
let tv    = -ac1.v(drain) / ac1.v(gate)
let ix    = -ac2.i(vbreak)
let ti    = -(ix - 1) / ix
let gain  = (tv * ti - 1) / (tv + ti + 2)
let gain_db  = db(gain)
let phase    = 180 / pi * cph(gain)
let t0_db    = gain_db[0]

meas ac ugf   when gain_db=0 fall=1
meas ac ph_u  find phase at=ugf
let pm_deg = 180 + ph_u
let ugf_hz = ugf
print t0_db ugf_hz pm_deg

* Where the phase never reaches -180 degrees below 100 GHz, the margin is read
* where the phase comes closest to it. The models are not trusted beyond.
let minph = vecmin(phase)
if minph < -180
  meas ac f180  when phase=-180 fall=1
  meas ac g180  find gain_db at=f180
  let gm_db = -g180
else
  let closest = phase le minph
  let gm_db   = -vecmax(gain_db * closest - 1000 * (1 - closest))
end
print gm_db

* ---- flat loop ----------------------------------------------------------------
alter @ibreak[acmag] = 0
alter @vfbrk[acmag] = 1
ac dec 40 1k 100g
alter @vfbrk[acmag] = 0
alter @ifbrk[acmag] = 1
ac dec 40 1k 100g

let tvf   = -ac3.v(fy) / ac3.v(fyg)
let ixf   = -ac4.i(vfbrk)
let tif   = -(ixf - 1) / ixf
let gainf = (tvf * tif - 1) / (tvf + tif + 2)
let gainf_db   = db(gainf)
let phasef     = 180 / pi * cph(gainf)
let t0_flat_db = gainf_db[0]

meas ac ugff   when gainf_db=0 fall=1
meas ac ph_uf  find phasef at=ugff
let pm_flat_deg = 180 + ph_uf
let ugf_flat_hz = ugff
print t0_flat_db ugf_flat_hz pm_flat_deg

let minphf = vecmin(phasef)
if minphf < -180
  meas ac f180f  when phasef=-180 fall=1
  meas ac g180f  find gainf_db at=f180f
  let gm_flat_db = -g180f
else
  let closestf   = phasef le minphf
  let gm_flat_db = -vecmax(gainf_db * closestf - 1000 * (1 - closestf))
end
print gm_flat_db
.endc

.end
