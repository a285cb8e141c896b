* caber_feedback: trimmed Ispan, Ispan/10 and I2 with q steering

* trim unit, five long devices in series
* W 0.5 a unit, because the ss models fail at W 0.42 L 20 (Pclm negative)
* 50 um2 of gate a unit at W/L 1/200 keeps 12 nA in strong inversion for monotonic steps
* A bit of n units is this stack with m = mult = n at each device. The kit divides the device's one
* mismatch draw by sqrt(mult), which matches the sum of n separate units, and the drawn array straps
* a group's units at every junction, so its n devices at each position are parallel there too.
* nf = n would be wrong here: the kit scales its corner shift of Vth by the device's whole width,
* so a 36-finger device moved 9 % against a single unit at ff.
.subckt caber_feedback_unit drain gate vss units=1
XM1 drain gate a vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM2 a gate b vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM3 b gate c vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM4 c gate d vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM5 d gate vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends caber_feedback_unit

* reference stack, the unit's five devices at L 4
* At L 4 a stack carries about 4.3 times the unit's current on 1/25 of its gate, so a diode of them charges
* in under 1 us. The ratio moves with the corner (3.9 at ss_cold, 4.6 at ff_hot), which the trim takes out.
.subckt caber_feedback_reference drain gate vss units=1
XM1 drain gate a vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM2 a gate b vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM3 b gate c vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM4 c gate d vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
XM5 d gate vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 m={units} mult={units} as=0.145 ad=0.145 ps=1.58 pd=1.58
.ends caber_feedback_reference

.subckt caber_feedback vdd vss v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc

* trim buffers
* minimum size, the trim code is static
XBUF0P1 trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF0N1 trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF0P2 trim0_on trim0_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF0N2 trim0_on trim0_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF1P1 trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF1N1 trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF1P2 trim1_on trim1_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF1N2 trim1_on trim1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF2P1 trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF2N1 trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF2P2 trim2_on trim2_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF2N2 trim2_on trim2_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF3P1 trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF3N1 trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF3P2 trim3_on trim3_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF3N2 trim3_on trim3_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF4P1 trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF4N1 trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF4P2 trim4_on trim4_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XBUF4N2 trim4_on trim4_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trim unit bias
* The unit gates carry about 20 pF, which the reference current alone took about 100 us to charge.
* A follower drives them, its gate one matched Vgs above a diode of reference stacks.
* copy of vbp, W/L 12/9.5 puts Ispan near 520 nA at code 13 at tt
* reference_gate leaves too little headroom for a cascode at ss_cold, so the copy stands on a wide
* device with the same gate instead, which holds its drain near 0.2 V under vdd at any supply.
XREFP refp_top vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=9.5 as=3.48 ad=3.48 ps=24.58 pd=24.58
XREFPB reference_gate vbp refp_top vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=2 m=8 mult=8 as=3.48 ad=3.48 ps=24.58 pd=24.58
* level shift, at the follower's current density, L 2 against drain-induced offset
XLEVEL reference_gate reference_gate reference vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 21 stacks at 1 uA sit near the units' gate voltage at 12 nA
XREFERENCE reference reference vss caber_feedback_reference units=21

* unit gate follower
* Its load is a copy of the reference diode and two bias units, about 3 uA at three times the level
* shift's width. The two units pull the gates back down after the start-up boost.
XFOLLOWER follower_drain reference_gate unit_gate vss sky130_fd_pr__nfet_01v8_lvt W=24 L=2 as=6.96 ad=6.96 ps=48.58 pd=48.58
* Native cascode on the same gate. It holds the follower's drain about 0.4 V over unit_gate, because
* from vdd the follower's output conductance moved unit_gate 2 mV over the supply range (3 % of Ispan).
XFOLLOWERC vdd reference_gate follower_drain vss sky130_fd_pr__nfet_03v3_nvt W=8 L=0.9 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDIODE unit_gate unit_gate vss caber_feedback_reference units=21
XPULLC0 unit_gate vbnc pull_cascode0 vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPULL0 pull_cascode0 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPULLC1 unit_gate vbnc pull_cascode1 vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XPULL1 pull_cascode1 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* start-up boost
* A unit's channel fills through its own 12 nA, about 4 us after a step of its gate. While start is high,
* 3 uA more in the reference lifts the unit gates by about 0.14 V and the channels fill several times
* faster. A unit at L 13.5 fills in about half the time and then pulls start low, before the units overfill.
* At rest the replica's 17 nA holds start low against the 7 nA load, so the boost stays off.
XREPLICA1 start unit_gate replica1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=13.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREPLICA2 replica1 unit_gate replica2 vss sky130_fd_pr__nfet_01v8 W=0.5 L=13.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREPLICA3 replica2 unit_gate replica3 vss sky130_fd_pr__nfet_01v8 W=0.5 L=13.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREPLICA4 replica3 unit_gate replica4 vss sky130_fd_pr__nfet_01v8 W=0.5 L=13.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XREPLICA5 replica4 unit_gate vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=13.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
* three in series, because the lvt model stops at L 20
XSTARTLOAD0 start vbp start_load1 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSTARTLOAD1 start_load1 vbp start_load2 vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSTARTLOAD2 start_load2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=20 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
XSTARTP start_b start vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSTARTN start_b start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* three bias units
XBOOST boost vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=4 as=3.48 ad=3.48 ps=24.58 pd=24.58
* minimum width, fully off at rest with its gate at vdd
XBOOSTSWITCH reference_gate start_b boost vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* fixed part, 36 units
XFIXED dac unit_gate vss caber_feedback_unit units=36

* trim bits
* Each bit's current is steered, never stopped. Off, it flows to vdd through the bit's XDUMP, whose source
* sits near vdd - Vth, close to the dac node, because a stopped stack of L 20 devices takes microseconds to refill.
* trim0, 1 unit
XTRIM0 trim0_drain unit_gate vss caber_feedback_unit units=1
XSWITCH0 dac trim0_on trim0_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDUMP0 vdd trim0_b trim0_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trim1, 2 units
XTRIM1 trim1_drain unit_gate vss caber_feedback_unit units=2
XSWITCH1 dac trim1_on trim1_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDUMP1 vdd trim1_b trim1_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trim2, 4 units
XTRIM2 trim2_drain unit_gate vss caber_feedback_unit units=4
XSWITCH2 dac trim2_on trim2_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDUMP2 vdd trim2_b trim2_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trim3, 8 units
XTRIM3 trim3_drain unit_gate vss caber_feedback_unit units=8
XSWITCH3 dac trim3_on trim3_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDUMP3 vdd trim3_b trim3_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* trim4, 16 units
XTRIM4 trim4_drain unit_gate vss caber_feedback_unit units=16
XSWITCH4 dac trim4_on trim4_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XDUMP4 vdd trim4_b trim4_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* reference diode, wide-swing
* eight copy units, each W/L 0.5/6.67 at 74 nA, near the bias unit's current density so vbpc fits.
* Small gates keep the dac node near 0.3 pF, so Ispan is within 0.4 % 580 ns after a code change, when
* counting begins. Their mismatch is taken out by the trim.
XPREF0 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF1 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF2 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF3 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF4 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF5 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF6 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XPREF7 pref_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
* cascode at the bias cascode's density, short so that its source node is small
XPREFC dac vbpc pref_cascode vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1.25 as=0.87 ad=0.87 ps=6.58 pd=6.58

* Ispan source
* seven copy units against eight in the diode put Ispan at 518 nA near code 13
XSPAN0 span_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPAN1 span_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPAN2 span_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPAN3 span_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPAN4 span_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPAN5 span_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPAN6 span_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.5 L=6.67 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSPANC span vbpc span_cascode vdd sky130_fd_pr__pfet_01v8_lvt W=2.6 L=1.25 as=0.754 ad=0.754 ps=5.78 pd=5.78

* I2 source
* W 3.2 sets I2/Ispan near 0.79, the ratio to gm2 that keeps the loop out of long limit cycles.
* The copy units are not linear in W, so the width comes from simulation.
XSECOND second_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.2 L=6.67 as=0.928 ad=0.928 ps=6.98 pd=6.98
* cascode at the copy's density
XSECONDC second vbpc second_cascode vdd sky130_fd_pr__pfet_01v8_lvt W=2.55 L=1.25 as=0.7395 ad=0.7395 ps=6.68 pd=6.68

* Ispan/10 sink
* W/L 0.42/7.85 copies Ispan/10 into a wide-swing NMOS diode
XTENTH tenth_cascode dac vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=7.85 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XTENTHC tenth_gate vbpc tenth_cascode vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=2.14 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* W/L 1/40 at 52 nA is the bias unit's density, so vbnc fits. The sink copies the diode 1:1
XTENTHNC tenth_gate vbnc tenth_diode vss sky130_fd_pr__nfet_01v8 W=0.5 L=5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XTENTHN tenth_diode tenth_gate vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSINKC v1 vbnc sink_cascode vss sky130_fd_pr__nfet_01v8 W=0.5 L=5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XSINK sink_cascode tenth_gate vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 as=0.145 ad=0.145 ps=1.58 pd=1.58

* steering
* Small complementary gates cancel most of their channel charge, and v1, v2 and vdump all sit near vdd/2,
* so the cascode drains hardly move when q flips.
* minimum size, least channel charge
XSWSPANN v1 q span vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWSPANP v1 qb span vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, least channel charge
XSWSPANDUMPN vdump qb span vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWSPANDUMPP vdump q span vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, least channel charge
XSWSECONDN v2 q second vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWSECONDP v2 qb second vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, least channel charge
XSWSECONDDUMPN vdump qb second vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XSWSECONDDUMPP vdump q second vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends caber_feedback
