caber-read temperature run, first step: the start-up search on the reference
* The logic and the sequence a user drives run in Icarus through d_cosim.

.include channel_harness.spice

Vdd vdd 0 {vdd}

* array model: cell from 0.2 V, 10 kohm sneak path, 1 pF bitline
Vread read 0 0.2
Bcell read bl I = v(read, bl) / ((200k - 100k * u(v(select1) - 0.9)) * (1 + 0.3 * u(v(select0) - 0.9)))
Rsneak bl 0 10k
Cbitline bl 0 1p

* logic and the user's sequence, which stops after the search
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search_host.vvp"]

.control
save count trim strobe v(vdd)
tran 1n 11.2u 0 1n

let half = v(vdd)[0] / 2
meas tran trim_code find v(trim) when v(strobe)=$&half rise=1
meas tran ref_count find v(count) when v(strobe)=$&half rise=1

rusage trantime
.endc
.end
