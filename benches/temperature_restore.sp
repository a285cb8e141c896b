caber-read temperature run, second step: a stored code restored, checked and searched again, then P and AP of both banks
* The logic and the sequence a user drives run in Icarus through d_cosim. The host is
* compiled by records/temperature.sh with the code that the first step found.

.include channel_harness.spice

Vdd vdd 0 {vdd}

* array model: cell from 0.2 V, 10 kohm sneak path, 1 pF bitline
* P 200k, AP 260k, P 100k and AP 130k by cell_select
Vread read 0 0.2
Bcell read bl I = v(read, bl) / ((200k - 100k * u(v(select1) - 0.9)) * (1 + 0.3 * u(v(select0) - 0.9)))
Rsneak bl 0 10k
Cbitline bl 0 1p

* logic and the user's sequence, with trim_load held high
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/restore_host.vvp"]

.control
save count trim strobe ready rst_int v(vdd)
tran 1n 19.5u 0 1n

* restore check, the first sense after reset
* Until ready the host shows the last sensed count, which changes only when a sense ends.
let half = v(vdd)[0] / 2
meas tran check_release when v(rst_int)=$&half fall=1
meas tran restored_code find v(trim) at=$&check_release
meas tran check_end when v(rst_int)=$&half rise=1 td=$&check_release
let check_read = check_end + 20n
meas tran check_count find v(count) at=$&check_read
meas tran search_done when v(ready)=$&half rise=1
let ready_after = (search_done - check_end) * 1e6
echo "ready_after_check_us = $&ready_after"

* counts after the search, read where the host strobes them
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

rusage trantime
.endc
.end
