int1_ac: first integrator open-loop gain, fu, phase margin, noise and offset with v1 servoed to vcm

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0
Vdd vdd 0 {vdd}
Xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
Xbuffers vdd 0 tap vbn vcm vdump caber_buffers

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

* feedback at code 13 with q held low, so only its Ispan/10 sink acts on v1 (q is high in one noise run)
Vsense v1 v1fb 0
Vq q 0 0
Vqb qb 0 {vdd}
Vtrim_high trim_high 0 {vdd}
Vtrim_low trim_low 0 0
Xfeedback vdd 0 v1fb v2 vdump q qb trim_high trim_low trim_high trim_high trim_low vbp vbpc vbn vbnc caber_feedback

* test current into v1 for gm1
Itest 0 v1 dc 0 ac 0

* test current into the mirror's input
Imirror 0 xint1.mira dc 0 ac 0

* replicas of a sink and of the mirror's output device, biased from int1's own nodes, for their
* margins over saturation; the extraction renumbers int1's devices, so their own figures are not at hand
Esinkg sinkg 0 xint1.ngate 0 1
Esinkd sinkd 0 xint1.folda 0 1
Esinks sinks 0 xint1.sinksa 0 1
Xsinkcopy sinkd sinkg sinks 0 sky130_fd_pr__nfet_01v8 W=16 L=4 m=2 mult=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
Emirg mirg 0 xint1.mgate 0 1
Emird mird 0 xint1.srcb 0 1
Emirs mirs 0 xint1.msrcb 0 1
Xmirrorcopy mird mirg mirs vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 m=8 mult=8 as=4.64 ad=4.64 ps=32.58 pd=32.58

* supply for the noise run with q high
.csparam supply = {vdd}

.control

* input noise, 1 kHz to 1 MHz, with q low and with q high
* Noise runs before the save list is set, because ngspice keeps no noise data once a save list leaves it out.
* q is high for 10 to 90 % of a sense, and then Ispan and its noise flow into v1, so the row takes the larger.
noise v(v1) vin dec 20 1k 1meg 1
let noise_low_uv = inoise_total*1e6
echo "noise_low_uv = $&noise_low_uv"
set noise_low = "$&noise_low_uv"
alter Vq dc = $&supply
alter Vqb dc = 0
noise v(v1) vin dec 20 1k 1meg 1
let noise_high_uv = inoise_total*1e6
echo "noise_high_uv = $&noise_high_uv"
let noise_uv = max(noise_high_uv, $noise_low)
echo "noise_uv = $&noise_uv"
alter Vq dc = 0
alter Vqb dc = $&supply

* operating point
save v(v1) v(bl) v(xint1.folda) v(xint1.foldb) v(xint1.tail) v(xint1.mira) v(xint1.mgate) i(vsense) i(vddint1)
+ v(sinkd) v(sinks) v(mird) v(mirs) @m.xsinkcopy.msky130_fd_pr__nfet_01v8[vdsat] @m.xmirrorcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
op
let idd_ua = i(vddint1)*1e6
echo "v1_v = $&v(v1)"
echo "fold_a_v = $&v(xint1.folda)"
echo "fold_b_v = $&v(xint1.foldb)"
echo "tail_v = $&v(xint1.tail)"
echo "mirror_v = $&v(xint1.mira)"
echo "mirror_gate_v = $&v(xint1.mgate)"
echo "idd_ua = $&idd_ua"
let sink_margin = v(sinkd) - v(sinks) - @m.xsinkcopy.msky130_fd_pr__nfet_01v8[vdsat]
let mirror_margin = v(mirs) - v(mird) - @m.xmirrorcopy.msky130_fd_pr__pfet_01v8_lvt[vdsat]
echo "sink_margin_v = $&sink_margin"
echo "mirror_margin_v = $&mirror_margin"

* gm1 and offset
* A 20 nA step into v1 moves the balanced input by 20 nA/gm1. The pedestal the feedback sinks is taken out with that gm1.
dc Itest 0 20n 20n
let gm1 = 20n/(v(bl)[1] - v(bl)[0])
let gm1_us = gm1*1e6
let isink_na = i(vsense)[0]*1e9
let offset_mv = (v(bl)[0] + i(vsense)[0]/gm1)*1e3
echo "gm1_us = $&gm1_us"
set gm1_value = "$&gm1"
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
set fu_value = "$&fu_mhz"

* mirror pole, from a test current into the mirror's input to the current it delivers into v1's capacitance
alter @vin[acmag] = 0
alter @imirror[acmag] = 1
ac dec 20 100k 100meg
let mirror_gain = mag(v(v1))*frequency
meas ac mirror_low find mirror_gain at=100k
let mirror_corner = mirror_low/sqrt(2)
meas ac mirror_pole when mirror_gain=mirror_corner fall=1
meas ac mirror_peak max mirror_gain
let mirror_peaking_db = 20*log10(mirror_peak/mirror_low)
echo "mirror_peaking_db = $&mirror_peaking_db"
let mirror_pole_mhz = mirror_pole/1e6
let mirror_pole_ratio = mirror_pole_mhz/$fu_value
echo "mirror_pole_mhz = $&mirror_pole_mhz"
echo "mirror_pole_ratio = $&mirror_pole_ratio"

* capacitance on v1 from a 1 MHz test current, and fu against gm1/(2 pi C1)
alter @imirror[acmag] = 0
alter @itest[acmag] = 1
ac lin 1 1meg 1meg
let c1 = 1/(2*pi*1e6*mag(v(v1)))
let c1_pf = c1*1e12
let fu_ideal_mhz = $gm1_value/(2*pi*c1)/1e6
let fu_ratio = $fu_value/fu_ideal_mhz
echo "c1_pf = $&c1_pf"
echo "fu_ideal_mhz = $&fu_ideal_mhz"
echo "fu_ratio = $&fu_ratio"
.endc
.end
