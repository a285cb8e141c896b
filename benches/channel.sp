caber-read channel: start-up search, then P and AP cells of both banks
* The logic and the sequence a user drives run in Icarus through d_cosim.

.include ../spice/caber_channel.spice

Vdd vdd 0 {vdd}

* clock, 100 MHz through the clock driver's resistance
Vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclock clock_source clk 200

* array model: cell from 0.2 V, 10 kohm sneak path, 1 pF bitline
* P 200k, AP 260k, P 100k and AP 130k by cell_select
Vread read 0 0.2
Bcell read bl I = v(read, bl) / ((200k - 100k * u(v(select1) - 0.9)) * (1 + 0.3 * u(v(select0) - 0.9)))
Rsneak bl 0 10k
Cbitline bl 0 1p

* 16 mV reference behind its divider's impedance
Vreference reference_source 0 16m
Rreference reference_source ref 10k
Creference ref 0 1p

xchannel vdd 0 bl ref clk cal rst_int trim0 trim1 trim2 trim3 trim4 q caber_channel

* logic through d_cosim, bridges with explicit delays and edges
* One threshold at vdd/2: with a band between in_low and in_high the bridge passes an unknown
* state on an edge, which Verilog counts as a second posedge (at ff_hot the logic saw about 1.9
* clock edges a period and released reset after 50 cycles).
aclock_in [clk q] [clk_d q_d] to_logic
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=20p fall_delay=20p)
ahost [clk_d q_d] [cal_d rst_int_d trim4_d trim3_d trim2_d trim1_d trim0_d ready_d
+ count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d select1_d select0_d strobe_d] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_host.vvp"]
aout [cal_d rst_int_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_drive rst_int_drive trim4_drive trim3_drive trim2_drive trim1_drive trim0_drive] to_analog
aread [ready_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d select1_d select0_d strobe_d]
+ [ready count7 count6 count5 count4 count3 count2 count1 count0 select1 select0 strobe] to_analog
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
+ + v(count3) * 8 + v(count2) * 4 + v(count1) * 2 + v(count0)) / v(vdd)
Btrim trim 0 V = (v(trim4) * 16 + v(trim3) * 8 + v(trim2) * 4 + v(trim1) * 2 + v(trim0)) / v(vdd)

.control
save count trim strobe rst_int v(vdd) i(vdd) xchannel.v1 xchannel.v2 xchannel.vcm
tran 1n 17.8u 0 1n

* counts, read where the host strobes them
let half = v(vdd)[0] / 2
meas tran trim_code find v(trim) when v(strobe)=$&half rise=1
meas tran ref_count find v(count) when v(strobe)=$&half rise=1
meas tran count_p200k find v(count) when v(strobe)=$&half rise=2
meas tran count_ap260k find v(count) when v(strobe)=$&half rise=3
meas tran count_p100k find v(count) when v(strobe)=$&half rise=4
meas tran count_ap130k find v(count) when v(strobe)=$&half rise=5
let sep_small = count_p200k - count_ap260k
let sep_large = count_p100k - count_ap130k
echo "sep_small_counts = $&sep_small"
echo "sep_large_counts = $&sep_large"

* power and vcm over the counted microsecond of the first cell sense, the first release after the search
meas tran search_end when v(strobe)=$&half rise=1
meas tran sense_release when v(rst_int)=$&half fall=1 td=$&search_end
let count_from = sense_release + 0.5e-6
let count_to = sense_release + 1.5e-6
meas tran supply_current avg i(vdd) from=$&count_from to=$&count_to
meas tran supply avg v(vdd) from=$&count_from to=$&count_to
let power = -supply_current * supply * 1e6
echo "power_uw = $&power"
meas tran vcm_pp pp xchannel.vcm from=$&count_from to=$&count_to
let vcm_ripple = vcm_pp * 1e3
echo "vcm_ripple_mv = $&vcm_ripple"

* integrator swing over every sense
meas tran first_release when v(rst_int)=$&half fall=1
meas tran v1_low min xchannel.v1 from=$&first_release to=17.8u
meas tran v1_high max xchannel.v1 from=$&first_release to=17.8u
meas tran v2_low min xchannel.v2 from=$&first_release to=17.8u
meas tran v2_high max xchannel.v2 from=$&first_release to=17.8u
let rail_margin = v1_low
if v2_low < rail_margin
  let rail_margin = v2_low
end
if supply - v1_high < rail_margin
  let rail_margin = supply - v1_high
end
if supply - v2_high < rail_margin
  let rail_margin = supply - v2_high
end
echo "rail_margin_v = $&rail_margin"
.endc
.end
