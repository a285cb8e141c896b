int1_step: the charge int1 still owes in a sense's counted window after a 20 mV step of its input, v1 held at vcm

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
Xbuffers vdd 0 tap vbn vcm vdump caber_buffers

Vcal cal 0 0
Vrst rst_int 0 0

* bitline steps as the mux or the array changes it, at the start of a sense's reset
Vbl blsrc 0 pwl(0 0 100n 0 100.1n 20m)
Rbl blsrc bl 9.5k
Cbl bl 0 1p
Vrefsrc refsrc 0 16m
Rref refsrc ref 10k
Cref ref 0 1p

Xint1 vdd 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1

* hold v1 at vcm, the held current is int1's output
Ehold v1 0 vcm 0 1

.control
set num_threads=1
save i(ehold)
tran 1n 6u 0 1n

* settled step of the output current, taken long after the step
let pulled = -i(ehold)
meas tran before avg pulled from=20n to=100n
meas tran after avg pulled from=5u to=6u
let swing = after - before

* Counting runs from 560 ns to 1560 ns after the step (60 ns of reset left, 50 warm-up cycles,
* 100 counted cycles). A count is Ispan for one 10 ns cycle, and the trim sets Ispan to the current
* that 25 mV gives, so the owed charge is in counts of swing * 25/20 * 10 ns.
let owed = pulled - after
meas tran owed_charge integ owed from=660n to=1660n
let owed_counts = owed_charge / (swing * 25 / 20 * 10e-9)
echo "owed_counts = $&owed_counts"
.endc
.end
