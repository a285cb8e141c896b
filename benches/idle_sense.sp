caber-read idle sense: P 200k after the search, then again after 20 us of idle
* The logic and the sequence a user drives run in Icarus through d_cosim.

.include channel_harness.spice

Vdd vdd 0 {vdd}

* array model: cell from 0.2 V, 10 kohm sneak path, 1 pF bitline
* P 200k, AP 260k, P 100k and AP 130k by cell_select
Vread read 0 0.2
Bcell read bl I = v(read, bl) / ((200k - 100k * u(v(select1) - 0.9)) * (1 + 0.3 * u(v(select0) - 0.9)))
Rsneak bl 0 10k
Cbitline bl 0 1p

* logic and the user's sequence
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/idle_host.vvp"]

.control
save count trim strobe rst_int q v(vdd) xchannel.xcolumn.vcm xchannel.xcolumn.vdump
tran 1n 34.5u 0 1n

let half = v(vdd)[0] / 2
meas tran trim_code find v(trim) when v(strobe)=$&half rise=1
meas tran ref_count find v(count) when v(strobe)=$&half rise=1
meas tran count_after_gap find v(count) when v(strobe)=$&half rise=2
meas tran count_after_idle find v(count) when v(strobe)=$&half rise=3
let idle_change = count_after_idle - count_after_gap
echo "idle_change_counts = $&idle_change"

* q, vcm and vdump over the idle stretch, which ends when the last sense is released
meas tran idle_from when v(strobe)=$&half rise=2
meas tran idle_to when v(rst_int)=$&half fall=1 td=$&idle_from
meas tran idle_q avg v(q) from=$&idle_from to=$&idle_to
let idle_q_share = idle_q / v(vdd)[0]
echo "idle_q_share = $&idle_q_share"
meas tran vcm_idle_start find xchannel.xcolumn.vcm at=$&idle_from
meas tran vcm_idle_end find xchannel.xcolumn.vcm at=$&idle_to
meas tran vdump_idle_end find xchannel.xcolumn.vdump at=$&idle_to
let vcm_drift = (vcm_idle_end - vcm_idle_start) * 1e3
let vdump_vcm = (vdump_idle_end - vcm_idle_end) * 1e3
echo "vcm_idle_drift_mv = $&vcm_drift"
echo "vdump_vcm_idle_mv = $&vdump_vcm"
.endc
.end
