caber-read channel: supply ramp, reset held 5 us, start-up search, then P and AP cells of both banks
* The logic and the sequence a user drives run in Icarus through d_cosim.

.include channel_harness.spice

* 0.1 us ramp from 0.5 us, the fast ramp of bias_startup
Vdd vdd 0 pwl(0 0 0.5u 0 0.6u {vdd})

* array model: cell from 0.2 V, 10 kohm sneak path, 1 pF bitline
* P 200k, AP 260k, P 100k and AP 130k by cell_select
Vread read 0 0.2
Bcell read bl I = v(read, bl) / ((200k - 100k * u(v(select1) - 0.9)) * (1 + 0.3 * u(v(select0) - 0.9)))
Rsneak bl 0 10k
Cbitline bl 0 1p

* logic and the user's sequence
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/channel_host.vvp"]

* A mismatch sample's rows read the search and the small bank alone, so its run ends after AP 260k.
.csparam mismatch_sample = {MC_MM_SWITCH}

.control
save count trim strobe ready rst_int v(vdd) i(vdd) xchannel.xcolumn.v1 xchannel.xcolumn.v2 xchannel.xcolumn.vcm
if mismatch_sample > 0
  let run_end = 18.8e-6
  tran 1n 18.8u 0 1n
else
  let run_end = 22.1e-6
  tran 1n 22.1u 0 1n
end

* counts, read where the host strobes them
let half = v(vdd)[length(time) - 1] / 2
meas tran trim_code find v(trim) when v(strobe)=$&half rise=1
meas tran ref_count find v(count) when v(strobe)=$&half rise=1
meas tran count_p200k find v(count) when v(strobe)=$&half rise=2
meas tran count_ap260k find v(count) when v(strobe)=$&half rise=3
let sep_small = count_p200k - count_ap260k
echo "sep_small_counts = $&sep_small"
if mismatch_sample = 0
  meas tran count_p100k find v(count) when v(strobe)=$&half rise=4
  meas tran count_ap130k find v(count) when v(strobe)=$&half rise=5
  let sep_large = count_p100k - count_ap130k
  echo "sep_large_counts = $&sep_large"
end

* power-up: the first release and the end of the search, from vdd passing 1.5 V
meas tran supply_valid when v(vdd)=1.5 rise=1
meas tran search_release when v(rst_int)=$&half fall=1
meas tran search_done when v(ready)=$&half rise=1
let release_us = (search_release - supply_valid) * 1e6
let search_us = (search_done - supply_valid) * 1e6
echo "release_after_supply_us = $&release_us"
echo "search_done_after_supply_us = $&search_us"

* power and vcm over the counted microsecond of the first cell sense, the first release after the search
meas tran search_end when v(strobe)=$&half rise=1
meas tran sense_release when v(rst_int)=$&half fall=1 td=$&search_end
let count_from = sense_release + 0.5e-6
let count_to = sense_release + 1.5e-6
meas tran supply_current avg i(vdd) from=$&count_from to=$&count_to
meas tran supply avg v(vdd) from=$&count_from to=$&count_to
let power = -supply_current * supply * 1e6
echo "power_uw = $&power"
meas tran vcm_pp pp xchannel.xcolumn.vcm from=$&count_from to=$&count_to
let vcm_ripple = vcm_pp * 1e3
echo "vcm_ripple_mv = $&vcm_ripple"

* integrator swing over every sense
meas tran v1_low min xchannel.xcolumn.v1 from=$&search_release to=$&run_end
meas tran v1_high max xchannel.xcolumn.v1 from=$&search_release to=$&run_end
meas tran v2_low min xchannel.xcolumn.v2 from=$&search_release to=$&run_end
meas tran v2_high max xchannel.xcolumn.v2 from=$&search_release to=$&run_end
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

* CPU time of the transient, for the bench's time limit
rusage trantime
.endc
.end
