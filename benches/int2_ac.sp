int2_ac: caber_int2 open-loop gain, unity-gain frequency and phase margin

* Operating points go from Newton's iteration straight to source stepping: the bias's beta
* multiplier leaves Newton unconverged, and gmin stepping took two to five times as long.
.options gminsteps=0
Vdd vdd 0 {vdd}
Vint2 vdd vdd_int2 0
Xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
Xbuffers vdd 0 tap vbn vcm vdump caber_buffers

* device under test, comparator input as load
Xint2 vdd_int2 0 v1 vcm vdump rst v2 vbp vbpc vbn vbnc caber_int2
Xcmp vdd 0 clk v2 vcm q qb vbn caber_comparator
Vclk clk 0 0
Vrst rst 0 0
Cq q 0 8f
Cqb qb 0 5f

* DC servo holds v2 at vcm, open at AC
Esrv srv 0 vol='v(vcm) + 1000*(v(vcm)-v(v2))'
Lsrv srv v1 1e9
Cin vin v1 1
Vin vin 0 dc 0 ac 1

.control
save v1 v2 vcm vdump vbn vbnc vbp vbpc i(Vint2) xint2.tail xint2.fold1 xint2.fold2 xint2.sink2 xint2.mirror
op
let idd_int2 = i(Vint2)*1e6
let v2_dc = v(v2)
let v1_dc = v(v1)
let vcm_dc = v(vcm)
let tail_dc = v(xint2.tail)
let fold_dc = v(xint2.fold2)
let sink_dc = v(xint2.sink2)
let mirror_dc = v(xint2.mirror)
echo "idd_int2_ua = $&idd_int2"
echo "vcm_v = $&vcm_dc"
echo "v1_v = $&v1_dc"
echo "v2_v = $&v2_dc"
echo "tail_v = $&tail_dc"
echo "fold_v = $&fold_dc"
echo "sink_v = $&sink_dc"
echo "mirror_v = $&mirror_dc"

ac dec 40 1 1e9
let gain = db(v(v2)/v(v1))
let phase = 180/pi*cph(v(v2)/v(v1))
meas ac gain_db find gain at=1
meas ac fu_hz when gain=0
meas ac phase_fu find phase when gain=0
let fu_mhz = fu_hz/1e6
let pm_deg = 180 + phase_fu
echo "fu_mhz = $&fu_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
