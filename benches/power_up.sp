caber-read power-up: supply ramp, reset held 5 us, start-up search, then a 16 mV bitline sense
* The logic and the sequence a user drives run in Icarus through d_cosim.

.include ../spice/caber_channel.spice

* 0.1 us ramp from 0.5 us, the fast ramp of bias_startup
Vdd vdd 0 pwl(0 0 0.5u 0 0.6u {vdd})

* clock, 100 MHz through the clock driver's resistance
Vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclock clock_source clk 200

* bitline held at the reference level behind the array's Thevenin resistance
Vbitline bitline_source 0 16m
Rbitline bitline_source bl 9.5k
Cbitline bl 0 1p

* 16 mV reference behind its divider's impedance
Vreference reference_source 0 16m
Rreference reference_source ref 10k
Creference ref 0 1p

xchannel vdd 0 bl ref clk cal rst_int trim0 trim1 trim2 trim3 trim4 q caber_channel

* logic through d_cosim, bridges with explicit delays and edges
* rst_n is released 560 cycles after the start, 5 us after vdd passes 1.5 V.
aclock_in [clk q] [clk_d q_d] to_logic
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=20p fall_delay=20p)
ahost [clk_d q_d] [cal_d rst_int_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d select1_d select0_d strobe_d] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/power_up_host.vvp"]
aout [cal_d rst_int_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_drive rst_int_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] to_analog
aread [ready_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d strobe_d]
+ [ready count7 count6 count5 count4 count3 count2 count1 count0 strobe] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=100p t_fall=100p input_load=1f)

* logic output drive
Rcal cal_drive cal 1k
Rrst_int rst_int_drive rst_int 1k
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k

* logic input load on q
Cq_load q 0 2f

* count and code as numbers
Bcount count 0 V = (v(count7) * 128 + v(count6) * 64 + v(count5) * 32 + v(count4) * 16
+ + v(count3) * 8 + v(count2) * 4 + v(count1) * 2 + v(count0)) / {vdd}
Btrim trim 0 V = (v(trim4) * 16 + v(trim3) * 8 + v(trim2) * 4 + v(trim1) * 2 + v(trim0)) / {vdd}

.control
save count trim strobe ready rst_int v(vdd) xchannel.v1 xchannel.v2
tran 1n 17.3u 0 1n

let half = v(vdd)[length(time) - 1] / 2
meas tran supply_valid when v(vdd)=1.5 rise=1
meas tran search_release when v(rst_int)=$&half fall=1
meas tran search_done when v(ready)=$&half rise=1
meas tran trim_code find v(trim) when v(strobe)=$&half rise=1
meas tran ref_count find v(count) when v(strobe)=$&half rise=1
meas tran bitline_16mv_count find v(count) when v(strobe)=$&half rise=2
let release_us = (search_release - supply_valid) * 1e6
let search_us = (search_done - supply_valid) * 1e6
echo "release_after_supply_us = $&release_us"
echo "search_done_after_supply_us = $&search_us"
.endc
.end
