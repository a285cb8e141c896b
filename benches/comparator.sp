comparator: caber_comparator hysteresis, offset, kickback, delay and supply current

.param center=0 ramp=1 step=0 coarse=0

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0
Vdd vdd 0 {vdd}
Vcmp vdd vdd_cmp 0

Xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
Xbuffers vdd 0 tap vbn vcm vdump caber_buffers
Xcmp vdd_cmp 0 clk v2 vcm q qb vbn caber_comparator

* feedback switches and logic input as loads
Cq q 0 8f
Cqb qb 0 5f

* clock, 100 MHz, rising edges at 1.05 ns + k*10 ns
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rclk clk_src clk 500

* v2 fed like int2's output, its 0.5 pF MIM behind 10 Mohm
* The source leads the wanted ramp by 20 mV (5 us times 4 mV/us), so v2 itself ramps from -5 mV to +5 mV around vcm and back.
XCv2 v2 0 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8
Rv2 v2src v2 10Meg
Bv2 v2src 0 v = v(vcm) + {center} + {ramp}*pwl(time, 0, -5m, 0.3u, -5m, 0.3001u, 15m, 2.8u, 25m, 2.8001u, 5m, 3.1u, 5m, 3.1001u, -15m, 5.6u, -25m, 5.6001u, -5m)
+ + {coarse}*pwl(time, 0, -20m, 0.3u, -20m, 0.3001u, 80m, 2.3u, 120m)
* The coarse run (ramp=0, coarse=1) takes v2 from -20 mV to +20 mV at 20 mV/us, to find the threshold
* to 0.5 mV, and the fine ramps are then centred on it, so offsets beyond 5 mV are measured too.

* delay run, charge pulses after each decision move v2 by about 2 mV
Iup 0 v2 pulse(0 {step} 103.05n 100p 100p 900p 20n)
Idown v2 0 pulse(0 {step} 113.05n 100p 100p 900p 20n)

.control
save v(vdd) v(v2) v(vcm) v(q) v(clk) i(Vcmp)

* The ramps' steps may grow to 0.5 ns between clock edges (v2 moves 2 uV in that time); the
* kit's LTE control still takes short steps through each regeneration. With the print step as
* the largest step, the deck took 2.5 times as long (286 against 113 s at tt) for figures within
* the ramps' 0.04 mV a cycle.

* coarse threshold
alterparam ramp = 0
alterparam coarse = 1
reset
tran 50p 2.3u 0 0.5n
let half = v(vdd)[0]/2
let vdiff = v(v2) - v(vcm)
meas tran t_coarse when v(q)=$&half fall=1 td=0.3u
meas tran coarse_threshold find vdiff at=$&t_coarse
let coarse_mv = coarse_threshold * 1e3
echo "coarse_threshold_mv = $&coarse_mv"
alterparam center = $&coarse_threshold
alterparam ramp = 1
alterparam coarse = 0
reset

* threshold ramps
tran 50p 5.6u 0 0.5n
let half = v(vdd)[0]/2
let vdiff = v(v2) - v(vcm)
meas tran t_up when v(q)=$&half fall=1 td=0.3u
meas tran t_down when v(q)=$&half rise=1 td=3.1u
* thresholds from the first flipped decision and the one before, v2 sampled 0.2 ns before each edge
let edge_up = floor((t_up - 1.05n)/10n)*10n + 1.05n - 0.2n
let edge_up_before = edge_up - 10n
let edge_down = floor((t_down - 1.05n)/10n)*10n + 1.05n - 0.2n
let edge_down_before = edge_down - 10n
meas tran v2_up find vdiff at=$&edge_up
meas tran v2_up_before find vdiff at=$&edge_up_before
meas tran v2_down find vdiff at=$&edge_down
meas tran v2_down_before find vdiff at=$&edge_down_before
let threshold_up = (v2_up + v2_up_before)/2
let threshold_down = (v2_down + v2_down_before)/2
let hysteresis_mv = 1000*(threshold_up - threshold_down)
let offset_mv = 500*(threshold_up + threshold_down)
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"

* kickback, v2 half a period after a steady q=1 and q=0 decision
meas tran v2_q1_before find v(v2) at=250.85n
meas tran v2_q1_after find v(v2) at=255.85n
meas tran v2_q0_before find v(v2) at=3000.85n
meas tran v2_q0_after find v(v2) at=3005.85n
let kick_q1_mv = 1000*(v2_q1_after - v2_q1_before)
let kick_q0_mv = 1000*(v2_q0_after - v2_q0_before)
let kickback_mv = abs(kick_q1_mv - kick_q0_mv)
echo "kick_q1_mv = $&kick_q1_mv"
echo "kick_q0_mv = $&kick_q0_mv"
echo "kickback_mv = $&kickback_mv"
meas tran current_hold avg i(Vcmp) from=2.8u to=3.1u
let idd_hold_ua = 1e6*current_hold
echo "idd_hold_ua = $&idd_hold_ua"

* delay at 1 mV overdrive, q toggling every cycle
let low_level = offset_mv/1000 - 1m
let threshold = offset_mv/1000
set threshold = "$&threshold"
alterparam center = $&low_level
alterparam ramp = 0
alterparam step = 1.25u
reset
tran 10p 180n
let half = v(vdd)[0]/2
let vdiff = v(v2) - v(vcm)
meas tran v2_high find vdiff at=150.85n
meas tran v2_low find vdiff at=160.85n
let overdrive_mv = 1000*min(v2_high - ($threshold), ($threshold) - v2_low)
echo "overdrive_mv = $&overdrive_mv"
meas tran t_clk_before_fall when v(clk)=$&half rise=1 td=150n
meas tran t_q_fall when v(q)=$&half fall=1 td=150n
meas tran t_clk_before_rise when v(clk)=$&half rise=1 td=160n
meas tran t_q_rise when v(q)=$&half rise=1 td=160n
let delay_ns = 1e9*max(t_q_fall - t_clk_before_fall, t_q_rise - t_clk_before_rise)
echo "delay_ns = $&delay_ns"
meas tran current_toggle avg i(Vcmp) from=100n to=180n
let idd_ua = 1e6*current_toggle
echo "idd_ua = $&idd_ua"
.endc

.end
