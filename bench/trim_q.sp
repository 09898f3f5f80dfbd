Riolt band trim capacitance and Q at 24 GHz
* ==============================================================================
* trim_q.sp -- switched cmim legs across TP and TN
* ==============================================================================

.param bit1 = 0
.param bit0 = 0

* ------------------------------------------------------------------------------
* Supply, code and tank drive
* ------------------------------------------------------------------------------
VDD    vdd    0      {vdd}
VT1    trim1  0      {bit1*vdd}
VT0    trim0  0      {bit0*vdd}

* Differential 1 V at the tank's DC level, so the current into TP over 0.5 V
* is the admittance of one side to the virtual ground.
VTP    tp     0      dc {vdd-0.1}  ac  0.5
VTN    tn     0      dc {vdd-0.1}  ac -0.5

xtrim  tp tn trim1 trim0 vdd 0   riolt_trim

.control
set qmin = 1e9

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
  ac lin 1 24e9 24e9
  let y  = -i(vtp)/0.5
  let c  = 1e15*imag(y)/(2*pi*24e9)
  let q  = imag(y)/real(y)
  let cr = real(c)
  let qr = real(q)
  echo "c_{$code}_ff = $&cr"
  echo "q_{$code} = $&qr"
  if qr < $qmin
    set qmin = $&qr
  end
  if $code = 00
    set c00 = $&cr
  end
  if $code = 01
    let clsb = cr - $c00
    echo "dc_lsb_ff = $&clsb"
  end
  if $code = 10
    let cmsb = cr - $c00
    echo "dc_msb_ff = $&cmsb"
  end

end

echo "trim_q_min = $qmin"
.endc

.end
