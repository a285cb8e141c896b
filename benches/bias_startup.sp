bias_startup: caber_bias power-up with a 0.1 us and a 10 us supply ramp

* channel load
.subckt tb_channel_load vdd vss vbp vbpc vbn vbnc vcm vdump
* cascoded unit sinks and sources as the blocks use them
XN1 vdd vbnc n1 vss sky130_fd_pr__nfet_01v8 W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58
XN1S n1 vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 as=2.32 ad=2.32 ps=16.58 pd=16.58
XP1 vss vbpc p1 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 as=4.64 ad=4.64 ps=32.58 pd=32.58
XP1S p1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58
* comparator and int2 inputs on vcm
XG1 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 as=5.8 ad=5.8 ps=40.58 pd=40.58
* 0.6 uA of dumped feedback current
XD1 vdump vbpc d1 vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=1 as=0.7 ad=0.7 ps=5.38 pd=5.38
XD1S d1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.4 L=4 as=0.7 ad=0.7 ps=5.38 pd=5.38
.ends tb_channel_load

* reference current probe, a cascoded unit sink
.subckt tb_reference vdd vss vbn vbnc cascode drain
XC vdd vbnc cascode vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XS drain vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends tb_reference

* fast ramp
Vdd vdd 0 PWL(0 0 0.5u 0 0.6u {vdd})
Vbias_fast vdd bias_fast 0
XBIAS_FAST bias_fast 0 vbp_f vbpc_f vbn_f vbnc_f vcm_f vdump_f caber_bias
XLOAD_FAST vdd 0 vbp_f vbpc_f vbn_f vbnc_f vcm_f vdump_f tb_channel_load
XREF_FAST vdd 0 vbn_f vbnc_f cascode_f ref_f tb_reference
Vref_fast cascode_f ref_f 0

* slow ramp
Vdd_slow vdd_slow 0 PWL(0 0 0.5u 0 10.5u {vdd})
Vbias_slow vdd_slow bias_slow 0
XBIAS_SLOW bias_slow 0 vbp_s vbpc_s vbn_s vbnc_s vcm_s vdump_s caber_bias
XLOAD_SLOW vdd_slow 0 vbp_s vbpc_s vbn_s vbnc_s vcm_s vdump_s tb_channel_load
XREF_SLOW vdd_slow 0 vbn_s vbnc_s cascode_s ref_s tb_reference
Vref_slow cascode_s ref_s 0

* Gear integration, because trapezoidal rule rings on the probe current through the cascode source at ff_hot
.options method=gear

.control
save v(vdd) v(vdd_slow) v(vcm_f) v(vdump_f) vref_fast#branch vref_slow#branch vbias_fast#branch vdd#branch
tran 10n 25u

* settling of the reference current after vdd passes 1.5 V
let index = vector(length(time))
let iref_fast = vref_fast#branch
let iref_slow = vref_slow#branch
let final_fast = iref_fast[length(time) - 1]
let final_slow = iref_slow[length(time) - 1]
let rail_fast = time[vecmax((v(vdd) lt 1.5) * index) + 1]
let rail_slow = time[vecmax((v(vdd_slow) lt 1.5) * index) + 1]
let settled_fast = time[vecmax((abs(iref_fast / final_fast - 1) gt 0.02) * index) + 1]
let settled_slow = time[vecmax((abs(iref_slow / final_slow - 1) gt 0.02) * index) + 1]
let settle_fast = (settled_fast - rail_fast + abs(settled_fast - rail_fast)) * 0.5e6
let settle_slow = (settled_slow - rail_slow + abs(settled_slow - rail_slow)) * 0.5e6
let settle = (settle_fast + settle_slow + abs(settle_fast - settle_slow)) / 2
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle"

* operating point at the end
let iref = final_fast * 1e9
let vcm = v(vcm_f)[length(time) - 1]
let vdump = v(vdump_f)[length(time) - 1]
let supply = v(vdd)[length(time) - 1]
let ratio = vcm / supply
let bias_current = vbias_fast#branch[length(time) - 1] * 1e6
let total_current = -vdd#branch[length(time) - 1] * 1e6
echo "iref_na = $&iref"
echo "vcm_v = $&vcm"
echo "vdump_v = $&vdump"
echo "vcm_ratio = $&ratio"
echo "ibias_ua = $&bias_current"
echo "isupply_ua = $&total_current"
.endc

.end
