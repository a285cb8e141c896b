caber-read power-up: supply ramp, reset held 5 us, start-up search, then a 16 mV bitline sense
* The logic and the sequence a user drives run in Icarus through d_cosim.

.include channel_harness.spice

* 0.1 us ramp from 0.5 us, the fast ramp of bias_startup
Vdd vdd 0 pwl(0 0 0.5u 0 0.6u {vdd})

* bitline held at the reference level behind the array's Thevenin resistance
Vbitline bitline_source 0 16m
Rbitline bitline_source bl 9.5k
Cbitline bl 0 1p

* logic and the user's sequence
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/power_up_host.vvp"]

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
