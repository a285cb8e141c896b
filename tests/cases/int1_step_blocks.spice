* stand-in blocks for the int1_step measurement test: a bias and buffers that give vcm and an int1 whose
* output current rises by SWING after the step with half of it delayed by TAU

.param swing=400n tau=300n

.subckt caber_bias vdd vss vbp vbpc vbn vbnc tap
Vtap tap vss 0.9
Rvbp vbp vss 1meg
Rvbpc vbpc vss 1meg
Rvbn vbn vss 1meg
Rvbnc vbnc vss 1meg
.ends caber_bias

.subckt caber_buffers vdd vss tap vbn vcm vdump
Vvcm vcm vss 0.9
Vvdump vdump vss 0.9
.ends caber_buffers

.subckt caber_int1 vdd vss bl ref cal rst_int vrst v1 vbp vbpc vbn vbnc
Rbl bl vss 1meg
Bpull v1 vss i = {swing} * u(time - 100.1n) * (1 - 0.5 * exp(-(time - 100.1n) / {tau}))
.ends caber_int1
