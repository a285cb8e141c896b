* caber-read supply step: the start-up search at one end of the supply range, a 0.5 us ramp to
* the other end while the host idles, then a sense of the 16 mV reference on the bitline.
* The deck that includes this gives vdd, at the search's supply from the start.
* The logic and the sequence a user drives run in Icarus through d_cosim.

.include channel_harness.spice

* the bitline holds the reference level behind the array's impedance
Vbitline bitline_source 0 16m
Rbitline bitline_source bl 9.5k
Cbitline bl 0 1p

* logic and the user's sequence: the search, then one sense 3 us after it (the ramp lies between)
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/supply_host.vvp"]

.control
save count trim strobe rst_int v(vdd)
tran 1n 16.1u 0 1n

* the bridges drive the logic outputs to the parameter vdd, whatever the supply does
let half = 0.9
meas tran trim_code find v(trim) when v(strobe)=$&half rise=1
meas tran searched_count find v(count) when v(strobe)=$&half rise=1
meas tran stepped_count find v(count) when v(strobe)=$&half rise=2
let step_change = stepped_count - searched_count
echo "step_change_counts = $&step_change"

* the supplies of the search and of the sense, read at their releases
meas tran search_release when v(rst_int)=$&half fall=1
meas tran search_supply find v(vdd) at=$&search_release
meas tran search_end when v(strobe)=$&half rise=1
meas tran sense_release when v(rst_int)=$&half fall=1 td=$&search_end
meas tran sense_supply find v(vdd) at=$&sense_release

rusage trantime
.endc
