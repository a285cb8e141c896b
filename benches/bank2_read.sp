caber-read bank of two columns: self-referenced reads of a spread small bank at 2 us and a spread large bank at 1 us

.include bank2.spice
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bank_read_host.vvp"]

.control
save ready rst_int bl0 bl1
tran 1n 12.2u 0 1n

* the host prints bit_errors, cells_changed and write_errors itself
* bitline excursion of the writes, which int1 never sees while cal is high
meas tran bitline_high max v(bl0)
echo "write_bitline_v = $&bitline_high"

rusage trantime
.endc
.end
