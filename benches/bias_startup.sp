bias_startup: caber_bias and a column's buffers, power-up with a 0.1 us and a 10 us supply ramp, loaded by the real blocks

* every block on the bias as during reset hold: integrators reset, comparator clock low,
* feedback at code 13 with q high into v1
.subckt tb_blocks vdd vss vbp vbpc vbn vbnc vcm vdump v1 feedback_v1
Rrst vdd rst_int 1k
Rcal vss cal 1k
Rbl vss bl 9.5k
Cbl bl vss 1p
Rref vss ref 10k
Cref ref vss 1p
xint1 vdd vss bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1
xint2 vdd vss v1 vcm vdump rst_int v2 vbp vbpc vbn vbnc caber_int2
Rclk vss clk 200
xcomparator vdd vss clk v2 vcm q_comparator qb_comparator vbn caber_comparator
Cq_comparator q_comparator vss 2f
Cqb_comparator qb_comparator vss 2f
Rq vdd q 1k
Rqb vss qb 1k
Rtrim0 vdd trim0 1k
Rtrim1 vss trim1 1k
Rtrim2 vdd trim2 1k
Rtrim3 vdd trim3 1k
Rtrim4 vss trim4 1k
xfeedback vdd vss feedback_v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc caber_feedback
.ends tb_blocks

* reference current probe, a cascoded unit sink
.subckt tb_reference vdd vss vbn vbnc cascode drain
XC vdd vbnc cascode vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XS drain vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends tb_reference

* fast ramp
Vdd vdd 0 PWL(0 0 0.5u 0 0.6u {vdd})
Vbias_fast vdd bias_fast 0
XBIAS_FAST bias_fast 0 vbp_f vbpc_f vbn_f vbnc_f tap_f caber_bias
XBUFFERS_FAST bias_fast 0 tap_f vbn_f vcm_f vdump_f caber_buffers
XBLOCKS_FAST vdd 0 vbp_f vbpc_f vbn_f vbnc_f vcm_f vdump_f v1_f feedback_v1_f tb_blocks
* v1 reaches the feedback through the probe
Vspan_fast v1_f feedback_v1_f 0
XREF_FAST vdd 0 vbn_f vbnc_f cascode_f ref_f tb_reference
Vref_fast cascode_f ref_f 0

* slow ramp
Vdd_slow vdd_slow 0 PWL(0 0 0.5u 0 10.5u {vdd})
Vbias_slow vdd_slow bias_slow 0
XBIAS_SLOW bias_slow 0 vbp_s vbpc_s vbn_s vbnc_s tap_s caber_bias
XBUFFERS_SLOW bias_slow 0 tap_s vbn_s vcm_s vdump_s caber_buffers
XBLOCKS_SLOW vdd_slow 0 vbp_s vbpc_s vbn_s vbnc_s vcm_s vdump_s v1_s feedback_v1_s tb_blocks
Vspan_slow v1_s feedback_v1_s 0
XREF_SLOW vdd_slow 0 vbn_s vbnc_s cascode_s ref_s tb_reference
Vref_slow cascode_s ref_s 0

* Gear integration, because trapezoidal rule rings on the probe current through the cascode source at ff_hot
.options method=gear

.control
save v(vdd) v(vdd_slow) v(vcm_f) v(vdump_f) vref_fast#branch vref_slow#branch vbias_fast#branch vdd#branch
+ vspan_fast#branch vspan_slow#branch
tran 10n 40u

* settling after vdd passes 1.5 V, of the reference current and of the feedback current into v1
* (Ispan less Ispan/10, q high), each against its value at the end
let index = vector(length(time))
let last = length(time) - 1
let rail_fast = time[vecmax((v(vdd) lt 1.5) * index) + 1]
let rail_slow = time[vecmax((v(vdd_slow) lt 1.5) * index) + 1]
let iref_fast = vref_fast#branch
let iref_slow = vref_slow#branch
let settled_fast = time[vecmax((abs(iref_fast / iref_fast[last] - 1) gt 0.02) * index) + 1]
let settled_slow = time[vecmax((abs(iref_slow / iref_slow[last] - 1) gt 0.02) * index) + 1]
let settle_fast = (settled_fast - rail_fast + abs(settled_fast - rail_fast)) * 0.5e6
let settle_slow = (settled_slow - rail_slow + abs(settled_slow - rail_slow)) * 0.5e6
let settle = (settle_fast + settle_slow + abs(settle_fast - settle_slow)) / 2
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle"

let ispan_fast = -vspan_fast#branch
let ispan_slow = -vspan_slow#branch
let settled_fast = time[vecmax((abs(ispan_fast / ispan_fast[last] - 1) gt 0.02) * index) + 1]
let settled_slow = time[vecmax((abs(ispan_slow / ispan_slow[last] - 1) gt 0.02) * index) + 1]
let settle_fast = (settled_fast - rail_fast + abs(settled_fast - rail_fast)) * 0.5e6
let settle_slow = (settled_slow - rail_slow + abs(settled_slow - rail_slow)) * 0.5e6
let settle = (settle_fast + settle_slow + abs(settle_fast - settle_slow)) / 2
echo "ispan_settle_fast_us = $&settle_fast"
echo "ispan_settle_slow_us = $&settle_slow"
echo "ispan_settle_us = $&settle"
* A current still creeping at the end would make its own final value wrong, so the last 10 us are shown.
let drift_from = vecmax((time lt time[last] - 10u) * index)
let ispan_end = ispan_fast[last] * 1e9
let ispan_drift = (ispan_fast[last] / ispan_fast[drift_from] - 1) * 100
echo "ispan_end_na = $&ispan_end"
echo "ispan_end_drift_pct = $&ispan_drift"

* operating point at the end
let iref = iref_fast[last] * 1e9
let vcm = v(vcm_f)[last]
let vdump = v(vdump_f)[last]
let supply = v(vdd)[last]
let ratio = vcm / supply
let bias_current = vbias_fast#branch[last] * 1e6
let total_current = -vdd#branch[last] * 1e6
echo "iref_na = $&iref"
echo "vcm_v = $&vcm"
echo "vdump_v = $&vdump"
echo "vcm_ratio = $&ratio"
echo "ibias_ua = $&bias_current"
echo "isupply_ua = $&total_current"
.endc

.end
