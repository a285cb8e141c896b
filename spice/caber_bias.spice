* caber_bias: constant-gm reference, cascode gates, vcm and vdump

.subckt caber_bias vdd vss vbp vbpc vbn vbnc vcm vdump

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
* 6 and 10 segments of 125 um put the tap at 0.625 between vdd and the diode stack
XR4A vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR4B top1 top2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR4C top2 top3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR4D top3 top4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR4E top4 top5 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR4F top5 tap vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5A tap bottom1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5B bottom1 bottom2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5C bottom2 bottom3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5D bottom3 bottom4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5E bottom4 bottom5 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5F bottom5 bottom6 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5G bottom6 bottom7 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5H bottom7 bottom8 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5I bottom8 bottom9 vss sky130_fd_pr__res_high_po w=0.35 l=125
XR5J bottom9 stack vss sky130_fd_pr__res_high_po w=0.35 l=125
* half a follower unit at the divider's 0.4 uA, near the followers' current density
XD2 stack stack diode vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XD1 diode diode vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
* wire load estimate
CTAP tap vss 5f

* tap decoupling, 1 pF
* Both buffers hang on one tap. A rail reset throws the vdump followers' gate charge onto the tap, and with a
* shared tap vcm moves with vdump, so the integrators still settle onto vcm.
XC3 tap vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4

* vcm buffer
* Class-AB source followers, two units a side, so that vcm sinks as well as it sources.
* A follower and a PMOS diode on a two-unit sink put the PMOS gate one Vsg under the tap's follower level.
* The PMOS wells sit on their sources, because at 0.8 V of body bias the PMOS gate had no room left at ss_cold.
* Units are W/L 8 (NMOS) and 23 (PMOS) for a high gm/Id, at short L to keep the gate charge low. The short
* PMOS lets the output pair run at 1.3 to 2.1 times the replica current over the corners.
* The replica runs at two units, so that the PMOS gate settles within a few ns after a rail reset.
XVRN vdd tap vcm_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVRN2 vdd tap vcm_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVRP vcm_pgate vcm_pgate vcm_replica vcm_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XVRP2 vcm_pgate vcm_pgate vcm_replica vcm_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XVRS vcm_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XVRS2 vcm_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output pair
XVNA vdd tap vcm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVNB vdd tap vcm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVPA vss vcm_pgate vcm vcm sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XVPB vss vcm_pgate vcm vcm sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 4 pF against the swing that int2's input gate carries back
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7

* vdump buffer
* The same buffer. Eight units a side held vdump within 2 mV of vcm from 0.4 uA drawn to 0.8 uA dumped,
* but a reset from the rails left v1 5.4 mV from vcm after 8 cycles at ss_cold (row: 5 mV); twelve take
* that to 2.7 mV, for 6.6 uA more at tt.
* The PMOS gate carries no MIM. Its wells sit on vdump, and a held gate took longer to recover after a reset.
XDRN vdd tap vdump_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDRN2 vdd tap vdump_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDRP vdump_pgate vdump_pgate vdump_replica vdump_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDRP2 vdump_pgate vdump_pgate vdump_replica vdump_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDRS vdump_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDRS2 vdump_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output pair
XDNA vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNB vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNC vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDND vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNE vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNF vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNG vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNH vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNI vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNJ vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNK vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNL vdd tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDPA vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPB vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPC vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPD vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPE vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPF vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPG vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPH vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPI vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPJ vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPK vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDPL vss vdump_pgate vdump vdump sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* half-unit sink
* Ispan and I2 always end up in vdump during reset, so this takes about 0.5 uA of them off the buffer
* and centres its error over the 0.4 uA drawn to 0.8 uA dumped.
XDK vdump vbn vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
* 6 pF slows vdump to about vcm's pace, so the two move together after a rail reset
XC2 vdump vss sky130_fd_pr__cap_mim_m3_1 W=54.8 L=54.8

.ends caber_bias
