* Riolt 16 GHz transformer network, loaded AC transfer from node A to node B
* ==============================================================================
* xfmr_ac.sp -- loaded transformer network, transfer A to B
* ==============================================================================
.include bench/core.inc

* ------------------------------------------------------------------------------
* Whole core at rest
* ------------------------------------------------------------------------------
* The network is loaded by the real pairs, tank, buffer and wiring of the top
* level with the sources and loads of every transient bench, biased by
* riolt_bias, with enhancement on, the nominal trim code and the input at rest.
.param f_in = 8e9  t_on = 1  amp = 0
.param en0 = 1  en = 1  t_en = 1n
.param trim1 = 0  trim0 = 1
.param t_trim = 1  dt_trim = 1n

vdd     vdd    0      {vdd}
.include bench/top.inc

* AC current into node A
ia      0      xdut.a  dc 0  ac 1

.control
save v(xdut.a) v(xdut.b) @n.xdut.xbias.xcore.xrdelta.nr1[ibody]

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The reference has a zero-current state, so no figure is printed unless the
* operating point found is the running one.
op
let iref_ua = abs(@n.xdut.xbias.xcore.xrdelta.nr1[ibody]) * 1e6
echo "iref_ua = $&iref_ua"
if iref_ua < 10
  echo "error: reference at its zero-current state, no transfer figures"
  quit 1
end

ac lin 1161 2e9 60e9

* Transfer and drive-point impedance
let zba = v(xdut.b)
let zaa = v(xdut.a)
let mba = mag(zba)
let maa = mag(zaa)
let wanted = 180 / pi * ph(-zba)

* Peak of |Z_BA| and every mode of |Z_AA| or |Z_BA|
let points = length(mba)
let step = real(frequency[1] - frequency[0])
let at16 = floor(real(16e9 - frequency[0]) / step + 0.5)
let phase16 = wanted[at16]
let zba16 = mba[at16]
let peakindex = 1
let margin = 1e9
let modes = 0
let i = 1
while i lt points - 1
  let below = i - 1
  let above = i + 1
  if mba[i] gt mba[peakindex]
    let peakindex = i
  end
  let isaa = maa[i] gt maa[below] and maa[i] ge maa[above]
  let isba = mba[i] gt mba[below] and mba[i] ge mba[above]
  if isaa or isba
    let f = real(frequency[i])
    let share = abs(f - 8e9) / 8e9
    let share = min(share, abs(f - 24e9) / 24e9)
    let share = min(share, abs(f - 32e9) / 32e9)
    let margin = min(margin, share)
    let modes = modes + 1
    echo mode at $&f Hz
  end
  let i = i + 1
end

* Parabolic refinement of the peak
let below = peakindex - 1
let above = peakindex + 1
let curve = mba[below] - 2 * mba[peakindex] + mba[above]
let shift = 0.5 * (mba[below] - mba[above]) / curve
let fpeak = real(frequency[peakindex]) + shift * step
let xfmr_peak_ghz = fpeak / 1e9
let mode_margin_pct = 100 * margin
echo "xfmr_peak_ghz = $&xfmr_peak_ghz"
echo "xfmr_phase_deg = $&phase16"
echo "xfmr_zba_ohm = $&zba16"
echo "mode_margin_pct = $&mode_margin_pct"
echo "mode_count = $&modes"
.endc
.end
