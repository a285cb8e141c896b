int1_ac: first integrator open-loop gain, fu, phase margin, noise and offset with v1 servoed to vcm

Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbpc vbn vbnc vcm vdump caber_bias

* controls static: bl selected, reset off
Vcal cal 0 0
Vrst rst_int 0 0

* servo holds v1 at vcm at DC only
Eservo servo 0 v1 vcm 100
Rservo servo slow 1e12 noisy=0
Cservo slow 0 1
Vin src slow dc 0 ac 1

* bitline and reference sources
Rbl src bl 9.5k noisy=0
Cbl bl 0 1p
Vrefsrc refsrc 0 16m
Rref refsrc ref 10k
Cref ref 0 1p

Vddint1 vdd vddint1 0
Xint1 vddint1 0 bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1

* int2 as the real load, held in reset so that v2 stays off the rails
Vrst2 rst_int2 0 {vdd}
Xint2 vdd 0 v1 vcm vdump rst_int2 v2 vbp vbpc vbn vbnc caber_int2

* feedback at code 13 with q held low, so only its Ispan/10 sink acts on v1
Vsense v1 v1fb 0
Vq q 0 0
Vqb qb 0 {vdd}
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Xfeedback vdd 0 v1fb v2 vdump q qb trim_high trim_low trim_high trim_high trim_low vbp vbpc vbn vbnc caber_feedback

* test current into v1 for gm1
Itest 0 v1 dc 0

.control

* input noise, 1 kHz to 1 MHz
* Noise runs before the save list is set, because ngspice keeps no noise data once a save list leaves it out.
noise v(v1) vin dec 20 1k 1meg 1
let noise_uv = inoise_total*1e6
echo "noise_uv = $&noise_uv"

* operating point
save v(v1) v(bl) v(xint1.folda) v(xint1.foldb) v(xint1.tail) v(xint1.mira) i(vsense) i(vddint1)
op
let idd_ua = i(vddint1)*1e6
echo "v1_v = $&v(v1)"
echo "fold_a_v = $&v(xint1.folda)"
echo "fold_b_v = $&v(xint1.foldb)"
echo "tail_v = $&v(xint1.tail)"
echo "mirror_v = $&v(xint1.mira)"
echo "idd_ua = $&idd_ua"

* gm1 and offset
* A 20 nA step into v1 moves the balanced input by 20 nA/gm1. The pedestal the feedback sinks is taken out with that gm1.
dc Itest 0 20n 20n
let gm1 = 20n/(v(bl)[1] - v(bl)[0])
let gm1_us = gm1*1e6
let isink_na = i(vsense)[0]*1e9
let offset_mv = (v(bl)[0] + i(vsense)[0]/gm1)*1e3
echo "gm1_us = $&gm1_us"
echo "isink_na = $&isink_na"
echo "offset_mv = $&offset_mv"

* open-loop response from bl to v1
ac dec 20 0.1 1g
let gain_mag = mag(v(v1)/v(bl))
let phase_deg = cph(-v(v1)/v(bl))*180/pi
meas ac gain_db find vdb(v1) at=0.1
meas ac fu when gain_mag=1 fall=1
meas ac phase_fu find phase_deg when gain_mag=1 fall=1
let fu_mhz = fu/1e6
let pm_deg = 180 + phase_fu
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
