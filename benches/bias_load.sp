bias_load: caber_bias with eight columns' buffers, feedback and comparators deciding together

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0

* one column with v1 and v2 held at its vcm
* The comparator sees its vcm plus the shared pattern, so all columns take the same decision on each clock.
.subckt tb_column vdd_buffers vdd_feedback vdd_comparator vss clock_source pattern tap vbp vbpc vbn vbnc
+ trim0 trim1 trim2 trim3 trim4 vcm vdump
xbuffers vdd_buffers vss tap vbn vcm vdump caber_buffers
Ev1 v1 vss vcm vss 1
Ev2 v2 vss vcm vss 1
xfeedback vdd_feedback vss v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc caber_feedback
Rclock clock_source clk 200
Einput input pattern vcm vss 1
xcomparator vdd_comparator vss clk input vcm q qb vbn caber_comparator
* wire loads as in the channel
Cvcm vcm vss 6f
Cvdump vdump vss 6f
Cq q vss 6f
Cqb qb vss 4f
.ends tb_column

Vdd vdd 0 {vdd}
Vbias vdd vdd_bias 0
Vbuffers vdd vdd_buffers 0
Vfeedback vdd vdd_feedback 0
Vcomparator vdd vdd_comparator 0
Xbias vdd_bias 0 vbp vbpc vbn vbnc tap caber_bias

* 100 MHz clock, rising edges at 2 ns + k * 10 ns
Vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)

* v2 3 mV above vcm for one edge in four and 3 mV below for the other three, so q is high 75 %
* of the time, near the reference's duty
Vpattern pattern 0 pulse(-3m 3m 5n 2n 2n 6n 40n)

* code 13 in every column
Vhigh high 0 {vdd}
Vlow low 0 0

Xcolumn1 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm1 vdump1 tb_column
Xcolumn2 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm2 vdump2 tb_column
Xcolumn3 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm3 vdump3 tb_column
Xcolumn4 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm4 vdump4 tb_column
Xcolumn5 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm5 vdump5 tb_column
Xcolumn6 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm6 vdump6 tb_column
Xcolumn7 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm7 vdump7 tb_column
Xcolumn8 vdd_buffers vdd_feedback vdd_comparator 0 clock_source pattern tap vbp vbpc vbn vbnc
+ high low high high low vcm8 vdump8 tb_column

.control
save v(vdd) vbias#branch vbuffers#branch vfeedback#branch vcomparator#branch
+ vcm1 vcm2 vcm3 vcm4 vcm5 vcm6 vcm7 vcm8 vdump1 vdump2 vdump3 vdump4 vdump5 vdump6 vdump7 vdump8
tran 1n 1.3u 0 1n

* A column settles within 0.1 us of the first decisions, so the counted microsecond starts at 0.3 us.
let from = 0.3u
let to = 1.3u
let vdump_error = 0
let vcm_ripple = 0
let column = 1
repeat 8
  let error = abs(v(vdump$&column) - v(vcm$&column))
  meas tran worst max error from=$&from to=$&to
  meas tran ripple pp v(vcm$&column) from=$&from to=$&to
  let worst_mv = worst * 1e3
  let ripple_mv = ripple * 1e3
  echo "column $&column: vdump error $&worst_mv mV, vcm ripple $&ripple_mv mV"
  if worst_mv > vdump_error
    let vdump_error = worst_mv
  end
  if ripple_mv > vcm_ripple
    let vcm_ripple = ripple_mv
  end
  let column = column + 1
end
echo "vdump_error_mv = $&vdump_error"
echo "vcm_ripple_mv = $&vcm_ripple"

* supply power by part over the window
meas tran bias_current avg vbias#branch from=$&from to=$&to
meas tran buffers_current avg vbuffers#branch from=$&from to=$&to
meas tran feedback_current avg vfeedback#branch from=$&from to=$&to
meas tran comparator_current avg vcomparator#branch from=$&from to=$&to
let supply = v(vdd)[0]
let bias_uw = bias_current * supply * 1e6
let buffers_uw = buffers_current * supply * 1e6 / 8
let feedback_uw = feedback_current * supply * 1e6 / 8
let comparator_uw = comparator_current * supply * 1e6 / 8
echo "bias_uw = $&bias_uw"
echo "column_buffers_uw = $&buffers_uw"
echo "column_feedback_uw = $&feedback_uw"
echo "column_comparator_uw = $&comparator_uw"
rusage trantime
.endc
.end
