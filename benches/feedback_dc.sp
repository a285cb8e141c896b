feedback_dc: caber_feedback currents at every trim code

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0
Vdd vdd 0 {vdd}
XBIAS vdd 0 vbp vbpc vbn vbnc tap caber_bias
XBUFFERS vdd 0 tap vbn vcm vdump_bias caber_buffers
Vfeedback vdd feedback_supply 0
XFB feedback_supply 0 v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc caber_feedback

* outputs held near vcm
Vv1 v1 0 {0.49 * vdd}
Vv2 v2 0 {0.49 * vdd}
Vvdump vdump 0 {0.49 * vdd}

* logic levels
Vq q 0 {vdd}
Vqb qb 0 0
Vtrim0 trim0 0 {vdd}
Vtrim1 trim1 0 0
Vtrim2 trim2 0 {vdd}
Vtrim3 trim3 0 {vdd}
Vtrim4 trim4 0 0

.control
* op makes a new plot each time, so results are carried in variables
op
let level = v(vdd)
set supply = "$&level"
let ratio = v(vcm) / v(vdd)
echo "vcm_ratio = $&ratio"
set smallest = 100
set largest = -100
set previous = 0

* every code, q high then q low
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let rest = $code
  foreach bit 4 3 2 1 0
    let weight = 2 ^ $bit
    let on = rest ge weight
    let level = on * $supply
    let rest = rest - on * weight
    alter Vtrim$bit dc = $&level
  end
  alter Vq dc = $supply
  alter Vqb dc = 0
  op
  let current = i(Vv1)
  set high_v1 = "$&current"
  let current = i(Vv2)
  set high_v2 = "$&current"
  let current = i(Vfeedback)
  set high_drawn = "$&current"
  alter Vq dc = 0
  alter Vqb dc = $supply
  op
  let span = ($high_v1 - i(Vv1)) * 1e9
  let sink = -i(Vv1) * 1e9
  let second = $high_v2 * 1e9
  let drawn = $high_drawn * 1e6
  echo "ispan_na_$code = $&span"
  if $code = 0
    echo "ispan_min_na = $&span"
  end
  if $code = 13
    let ratio = second / span
    echo "ispan_na = $&span"
    echo "isink_na = $&sink"
    echo "i2_na = $&second"
    echo "i2_ratio = $&ratio"
    let ratio = sink / span
    echo "isink_ratio = $&ratio"
    echo "idrawn_ua = $&drawn"
  end
  if $code = 31
    echo "ispan_max_na = $&span"
  end
  if $code > 0
    let step = (span / $previous - 1) * 100
    let low = (step + $smallest - abs(step - $smallest)) / 2
    let high = (step + $largest + abs(step - $largest)) / 2
    set smallest = "$&low"
    set largest = "$&high"
  end
  set previous = "$&span"
end

echo "min_step_pct = $smallest"
echo "max_step_pct = $largest"
.endc

.end
