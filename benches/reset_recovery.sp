caber-read integrator reset from either rail

.include ../spice/caber_channel.spice

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0
Vdd vdd 0 {vdd}
Vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclock clock_source clk 200
Vreset reset_drive 0 {vdd}
Rreset reset_drive rst_int 1k
Vlow low 0 0
Rcal low cal 1k
Vread read 0 0.2
Rcell read bl 200k
Rsneak bl 0 10k
Cbitline bl 0 1p
Vreference reference_source 0 16m
Rreference reference_source ref 10k
Creference ref 0 1p

* code 13 on the trim inputs
Vhigh high 0 {vdd}
Rtrim0 high trim0 1k
Rtrim1 low trim1 1k
Rtrim2 high trim2 1k
Rtrim3 high trim3 1k
Rtrim4 low trim4 1k

* one channel with v1 at the top rail and v2 at the bottom, one the other way
xup vdd 0 bl ref clk cal rst_int trim0 trim1 trim2 trim3 trim4 q_up caber_channel
xdown vdd 0 bl ref clk cal rst_int trim0 trim1 trim2 trim3 trim4 q_down caber_channel
Cq_up q_up 0 2f
Cq_down q_down 0 2f
.ic v(xup.xcolumn.v1)={vdd} v(xup.xcolumn.v2)=0 v(xdown.xcolumn.v1)=0 v(xdown.xcolumn.v2)={vdd}

.control
save xup.xcolumn.v1 xup.xcolumn.v2 xdown.xcolumn.v1 xdown.xcolumn.v2 xup.xcolumn.vdump xdown.xcolumn.vdump xup.xcolumn.vcm xdown.xcolumn.vcm
tran 0.1n 80n
* distance from vcm, the loop's reference, after eight cycles
* The resets tie v1 and v2 to vdump, so this takes in how far the rail charge has pushed vdump.
let up_v1_error = v(xup.xcolumn.v1) - v(xup.xcolumn.vcm)
let up_v2_error = v(xup.xcolumn.v2) - v(xup.xcolumn.vcm)
let down_v1_error = v(xdown.xcolumn.v1) - v(xdown.xcolumn.vcm)
let down_v2_error = v(xdown.xcolumn.v2) - v(xdown.xcolumn.vcm)
let vdump_offset = v(xup.xcolumn.vdump) - v(xup.xcolumn.vcm)
meas tran up_v1 find up_v1_error at=80n
meas tran up_v2 find up_v2_error at=80n
meas tran down_v1 find down_v1_error at=80n
meas tran down_v2 find down_v2_error at=80n
meas tran vdump_vcm find vdump_offset at=80n
let vdump_vcm_mv = vdump_vcm * 1e3
echo "vdump_vcm_mv = $&vdump_vcm_mv"
let worst = abs(up_v1)
if abs(up_v2) > worst
  let worst = abs(up_v2)
end
if abs(down_v1) > worst
  let worst = abs(down_v1)
end
if abs(down_v2) > worst
  let worst = abs(down_v2)
end
let reset_error = worst * 1e3
echo "reset_error_mv = $&reset_error"
.endc
.end
