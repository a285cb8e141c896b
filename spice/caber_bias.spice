* caber_bias: constant-gm reference, cascode gates and the divider tap for the column buffers

.subckt caber_bias vdd vss vbp vbpc vbn vbnc tap

* beta multiplier core
* unit pfet_01v8_lvt W=4 L=4
XP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
* Each copy of pgate sits on a wide L 1 device with the same gate, which holds the unit's drain about
* 0.2 V under vdd at any supply, so the copies do not follow vdd through channel-length modulation.
* XR1 is sized with the fixed difference from XP1's drain in place.
XP2 core_top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP2B core pgate core_top vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* W/L 24 keeps 1 uA in weak inversion, K = 4 by four repeated units
XN1 core core vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
XN2A pgate_cascode core degeneration vss sky130_fd_pr__nfet_01v8 W=24 L=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
XN2B pgate_cascode core degeneration vss sky130_fd_pr__nfet_01v8 W=24 L=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
XN2C pgate_cascode core degeneration vss sky130_fd_pr__nfet_01v8 W=24 L=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
XN2D pgate_cascode core degeneration vss sky130_fd_pr__nfet_01v8 W=24 L=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
* cascode, so that XN2's drain does not follow vdd either
XN2K pgate vbnc pgate_cascode vss sky130_fd_pr__nfet_01v8 W=24 L=1 as=6.96 ad=6.96 ps=48.58 pd=48.58
* about 38 kohm sets 1 uA at tt
XR1 degeneration vss vss sky130_fd_pr__res_high_po w=0.35 l=38.5
* wire load estimate
CCORE core vss 5f

* start-up
* While the core is off, vbnc is at ground and XS1 pulls start high, so XS3 pushes current from pgate into core.
* Once vbn is up, XS2 outvotes XS1 and start sits at vss. XS1 still carries 0.1 nA at ss_cold and 170 nA
* at ff_hot, where start sits 12 mV over vss.
* minimum width, long L, weak pull-up
XS1 start vbnc vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
* unit sink, strong against XS1
XS2 start vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* minimum size, only has to kick the core
XS3 pgate start core vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
* wire load estimate
CSTART start vss 2f

* vbn through a cascoded unit sink
* The sink's gate is taken from the cascode drain, so its drain sits where every block's unit sink sits.
* unit source from the core
XP3 vbn_top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP3B vbn pgate vbn_top vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* unit cascode
XN3C vbn vbnc vbn_cascode vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* unit sink
XN3 vbn_cascode vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* vbnc replica
* The replica cascode stands on 250 kohm, so the sink drains sit at a PTAT 0.25 V that tracks the resistor corner.
* unit source from the core, self-cascoded like XP2, since a cascode from vbpc would add a zero-current state
XP4 vbnc_top pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58
XP4B vbnc pgate vbnc_top vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 as=9.28 ad=9.28 ps=64.58 pd=64.58
* unit cascode, diode connected
XN4 vbnc vbnc vbnc_source vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* two 125 kohm segments
XR2A vbnc_source vbnc_middle vss sky130_fd_pr__res_high_po w=0.35 l=125
XR2B vbnc_middle vss vss sky130_fd_pr__res_high_po w=0.35 l=125

* vbpc replica
* two 125 kohm segments
XR3A vdd vbpc_middle vss sky130_fd_pr__res_high_po w=0.35 l=125
XR3B vbpc_middle vbpc_source vss sky130_fd_pr__res_high_po w=0.35 l=125
* unit cascode, diode connected, body at vdd like the block cascodes
XP5 vbpc vbpc vbpc_source vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
* cascoded unit sink
XN5C vbpc vbnc vbpc_cascode vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN5 vbpc_cascode vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

* vbp through a cascoded unit source
* The source's gate is taken from the cascode drain, so its drain sits 0.25 V under vdd like every block's unit source.
* Three units in parallel charge the gates on vbp three times faster after power-up, which the
* feedback's start-up needs since its reference copy stands on a wide device.
* three unit sources
XP6 vbp_cascode vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 m=3 mult=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
* three unit cascodes
XP6C vbp vbpc vbp_cascode vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 m=3 mult=3 as=1.16 ad=1.16 ps=8.58 pd=8.58
* three cascoded unit sinks set exactly three times the vbn current
XN6C vbp vbnc vbp_sink vss sky130_fd_pr__nfet_01v8 W=2 L=1 m=3 mult=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XN6 vbp_sink vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 m=3 mult=3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* divider
* The divider stands on two diodes matched to the followers, so a shift of the follower Vgs is largely taken back.
* 6 and 10 segments of 31.25 um put the tap at 0.625 between vdd and the diode stack.
* The tap's 117 kohm charges a column's filter fast enough after power-up for Ispan's start-up at ss_cold.
XR4A vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR4B top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR4C top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR4D top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR4E top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR4F top5 tap vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5A tap bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5B bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5C bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5D bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5E bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5F bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5G bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5H bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5I bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.35 l=31.25
XR5J bottom9 stack vss sky130_fd_pr__res_high_po w=0.35 l=31.25
* two follower units at the divider's 1.6 uA, near the followers' current density
XD2 stack stack diode vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
XD1 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 as=2.32 ad=2.32 ps=16.58 pd=16.58
* wire load estimate
CTAP tap vss 5f

* tap decoupling, 1 pF
* Every column's buffers hang on the tap through a filter of their own (caber_buffers).
XC3 tap vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

.ends caber_bias
