int1_dc: first integrator output current against input, v1 held at vcm

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
Xbuffers vdd 0 tap vbn vcm vdump caber_buffers

Vcal cal 0 0
Vrst rst_int 0 0

* bitline and reference sources
Vbl blsrc 0 0
Rbl blsrc bl 9.5k
Cbl bl 0 1p
Vrefsrc refsrc 0 16m
Rref refsrc ref 10k
Cref ref 0 1p

Xint1 vdd 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1

* hold v1 at vcm, the held current is the current into v1
Ehold v1 0 vcm 0 1

.control
save v(bl) i(ehold)

dc Vbl -3m 23m 1m
let iout_na = i(ehold)*1e9
let gm_us = -deriv(i(ehold))*1e6
meas dc iout_0mv find iout_na at=0
meas dc iout_5mv find iout_na at=5m
meas dc iout_10mv find iout_na at=10m
meas dc iout_15mv find iout_na at=15m
meas dc iout_20mv find iout_na at=20m
meas dc gm1_us find gm_us at=0
meas dc offset find v(bl) when iout_na=0
let offset_mv = offset*1e3

* compression: chord gm over 0..20 mV against the small-signal gm at 0 mV
let chord_us = (iout_0mv - iout_20mv)/20e-3*1e-3
let compression_pct = 100*(1 - chord_us/gm1_us)
echo "offset_mv = $&offset_mv"
echo "compression_pct = $&compression_pct"
.endc
.end
