* Riolt 16 GHz transformer network, loaded AC transfer from node A to node B
* ==============================================================================
* xfmr_ac.sp -- loaded transformer network, transfer A to B
* ==============================================================================
.include design/coils.spice

.param ibpp  = 8u
.param ibinj = 25u

* ------------------------------------------------------------------------------
* Supply and bias stand-ins
* ------------------------------------------------------------------------------
vdd     vdd    0      {vdd}
ipp     vdd    vbpp   {ibpp}
xqrpp   vbpp   vbpp   erpp   0      npn13G2
xrrpp   erpp   0      0      rppd   w=3.33u  l=0.5u
iinj    vdd    vbinj  {ibinj}
xqrinj  vbinj  vbinj  0      0      npn13G2

* ------------------------------------------------------------------------------
* Input source at rest, 50 ohm per side
* ------------------------------------------------------------------------------
vsp     sp     0      0
vsn     sn     0      0
rsp     sp     inp    50
rsn     sn     inn    50

* ------------------------------------------------------------------------------
* Pairs, transformer and tank load
* ------------------------------------------------------------------------------
xpushpush  inp  inn  a   fa   vbpp   vdd  0    riolt_pushpush
xinject    inp  inn  tp  tn   b      vbinj  0  riolt_inject
xxfmr      a    fa   b   0                     riolt_transformer
xtank      tp   tn   tf                        riolt_tank_coil
vtf        tf   0    {vdd - 0.2}
xctp       tp   0    cap_cmim  w=10.75u  l=10.75u
xctn       tn   0    cap_cmim  w=10.75u  l=10.75u

* Top-level wire loads
xwa     a      0      cparasitic  c=8f
xwb     b      0      cparasitic  c=8f
xwinp   inp    0      cparasitic  c=10f
xwinn   inn    0      cparasitic  c=10f
xwtp    tp     0      cparasitic  c=15f
xwtn    tn     0      cparasitic  c=15f

* AC current into node A
ia      0      a      dc 0  ac 1

.control
ac lin 1161 2e9 60e9

* Transfer and drive-point impedance
let zba = v(b)
let zaa = v(a)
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
