caber-read bank of two columns: a 1 us and a 4 us sense of a P 200k and an AP 260k cell

.include bank2.spice
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bank_sense_host.vvp"]

.control
save ready window rst_int v(vdd) i(vdd) xcolumn0.vcm xcolumn1.vcm
tran 1n 8.4u 0 1n

* the host prints the 1 us and 4 us counts and the 4 us gap itself
* vcm ripple of each column and power over the counted microsecond of the 1 us sense
let supply = v(vdd)[length(time) - 1]
let half = supply / 2
meas tran window_from when v(window)=$&half rise=1
meas tran window_to when v(window)=$&half fall=1
meas tran vcm0_pp pp xcolumn0.vcm from=$&window_from to=$&window_to
meas tran vcm1_pp pp xcolumn1.vcm from=$&window_from to=$&window_to
let vcm_ripple = vcm0_pp
if vcm1_pp > vcm_ripple
  let vcm_ripple = vcm1_pp
end
let vcm_ripple_mv = vcm_ripple * 1e3
echo "vcm_ripple_mv = $&vcm_ripple_mv"
meas tran supply_current avg i(vdd) from=$&window_from to=$&window_to
let power = -supply_current * supply * 1e6
echo "power_uw = $&power"

rusage trantime
.endc
.end
