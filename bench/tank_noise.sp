Riolt tank noise at the operating point
* ==============================================================================
* tank_noise.sp -- equivalent noise current across the tank
* ==============================================================================
.include bench/core.inc

* ------------------------------------------------------------------------------
* Core at rest, enhancement on, nominal code 01
* ------------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
ven      en     0      {vdd}
vtr1     trim1  0      0
vtr0     trim0  0      {vdd}

xdut  vdd 0 inp inn outp outn en trim1 trim0  riolt

* Reference source resistance with the input at rest
rsp      inp    0      50
rsn      inn    0      50

clp      outp   loadp  2p
rlp      loadp  0      150
cln      outn   loadn  2p
rln      loadn  0      150

* ------------------------------------------------------------------------------
* Noise input across the tank
* ------------------------------------------------------------------------------
* The input-referred noise of this source is the tank noise current that the
* start-up transient seeds across the same nodes (bench/top.inc).
itank    xdut.tp  xdut.tn  dc 0  ac 1

* ngspice refuses .noise under KLU, so the sparse solver is set in case the
* run's options ask for KLU.
.option sparse

.control
* ---- operating point ---------------------------------------------------------
op
let iref = abs(@n.xdut.xbias.xcore.xrdelta.nr1[ibody])
let iosc = abs(@n.xdut.xosc.xre.nr1[ibody])
let iref_ua = 1e6 * iref
let iosc_ma = 1e3 * iosc
set iref_ua = $&iref_ua
set iosc_ma = $&iosc_ma

* The dead reference carries nanoamperes and leaves the pair off
set alive = 1
if iref < 10e-6
  set alive = 0
end
if iosc < 0.1e-3
  set alive = 0
end

* ---- single-ended output -----------------------------------------------------
* The emitter and feed resistors act in common mode, which the differential
* output cancels, so their noise is checked on one side. A noise run that
* failed leaves no plot, and its figures then stay unset.
set remitter_se = 0
set rfeed_se    = 0
noise v(xdut.tp) itank lin 5 22g 26g 1
setplot noise1
strcmp other $curplot noise1
if $other = 0
  let remitter_se = 1e9 * onoise_n.xdut.xosc.xre.nr1[2]
  let rfeed_se    = 1e9 * onoise_n.xdut.xosc.xrtf.nr1[2]
  set remitter_se = $&remitter_se
  set rfeed_se    = $&rfeed_se
end

* ---- differential output -----------------------------------------------------
* Point 2 of the sweep is 24 GHz. Each device's share is referred to the input
* through the transfer impedance of the tank.
set ran   = 0
set noisy = 0
noise v(xdut.tp, xdut.tn) itank lin 5 22g 26g 1
setplot noise3
strcmp other $curplot noise3
if $other = 0
  set ran = 1
  let zt      = onoise_spectrum[2] / inoise_spectrum[2]
  let density = inoise_spectrum[2]
  * trrandom holds each value for 10 ps, so its white density is 2 sigma^2 T
  let sigma   = density * sqrt(1 / (2 * 10e-12))
  let fpoint  = frequency[2]
  let coils   = sqrt(onoise_r.xdut.xtank.rtp[2]^2 + onoise_r.xdut.xtank.rtn[2]^2) / zt

  let rbase    = sqrt(onoise_n.xdut.xosc.xrbp.nr1[2]^2 + onoise_n.xdut.xosc.xrbn.nr1[2]^2) / zt
  let rbuffer  = sqrt(onoise_n.xdut.xbuffer.xrbp.nr1[2]^2 + onoise_n.xdut.xbuffer.xrbn.nr1[2]^2) / zt
  let rtrim0   = onoise_n.xdut.xtrim.xrd0.nr1[2]^2 + onoise_n.xdut.xtrim.xrs0.nr1[2]^2 + onoise_n.xdut.xtrim.xrg0.nr1[2]^2
  let rtrim1   = onoise_n.xdut.xtrim.xrd1.nr1[2]^2 + onoise_n.xdut.xtrim.xrs1.nr1[2]^2 + onoise_n.xdut.xtrim.xrg1.nr1[2]^2
  let rtrim    = sqrt(rtrim0 + rtrim1) / zt
  let rbias    = onoise_n.xdut.xinject.xrb1.nr1[2]^2 + onoise_n.xdut.xinject.xrb2.nr1[2]^2
  let rterm    = onoise_n.xdut.xinject.xrtp.nr1[2]^2 + onoise_n.xdut.xinject.xrtn.nr1[2]^2
  let rinject  = sqrt(rbias + rterm) / zt
  let remitter = onoise_n.xdut.xosc.xre.nr1[2] / zt
  let rfeed    = onoise_n.xdut.xosc.xrtf.nr1[2] / zt
  let rall     = rbase^2 + rbuffer^2 + rtrim^2 + rinject^2 + remitter^2 + rfeed^2
  let rshare   = 100 * rall / density^2

  * ---- rppd noise check ----
  let rleast = rbase
  if rbuffer < rleast
    let rleast = rbuffer
  end
  if rtrim < rleast
    let rleast = rtrim
  end
  if rinject < rleast
    let rleast = rinject
  end
  if rleast > 0
    if $remitter_se > 0
      if $rfeed_se > 0
        set noisy = 1
      end
    end
  end
end

* ---- figures -----------------------------------------------------------------
if $ran = 0
  echo "noise run failed: no figure"
end
if $alive = 0
  echo "dead operating point: no figure"
end
if $ran = 1
  if $noisy = 0
    echo "an rppd of the tank makes no noise: no figure"
  end
end

if $ran = 1
  if $alive = 1
    if $noisy = 1
      let fpoint_ghz     = fpoint / 1e9
      let density_pa     = 1e12 * density
      let sigma_ua       = 1e6 * sigma
      let coils_pa       = 1e12 * coils
      let rppd_base_pa   = 1e12 * rbase
      let rppd_buffer_pa = 1e12 * rbuffer
      let rppd_trim_pa   = 1e12 * rtrim
      let rppd_inject_pa = 1e12 * rinject
      echo "iref_ua = $iref_ua"
      echo "iosc_ma = $iosc_ma"
      echo "noise_ghz = $&fpoint_ghz"
      echo "zt_ohm = $&zt"
      echo "density_pa = $&density_pa"
      echo "sigma_ua = $&sigma_ua"
      echo "coils_pa = $&coils_pa"
      echo "rppd_base_pa = $&rppd_base_pa"
      echo "rppd_buffer_pa = $&rppd_buffer_pa"
      echo "rppd_trim_pa = $&rppd_trim_pa"
      echo "rppd_inject_pa = $&rppd_inject_pa"
      echo "rppd_share_pct = $&rshare"
      echo "rppd_emitter_se_nv = $remitter_se"
      echo "rppd_feed_se_nv = $rfeed_se"
    end
  end
end
.endc

.end
