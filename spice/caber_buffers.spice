* caber_buffers: a column's filtered tap, vcm buffer and vdump follower

.subckt caber_buffers vdd vss tap vbn vcm vdump

* tap filter, 250 kohm and 1 pF
* Both buffers hang on the column's own filtered tap. A rail reset throws the vdump followers' gate charge
* onto it, and vcm moves with vdump, so the integrators still settle onto vcm. The resistor keeps that
* charge, and the decisions' kick, off the shared tap and the other columns.
XRF1 tap filter1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRF2 filter1 column_tap vss sky130_fd_pr__res_high_po w=0.35 l=125
XCF column_tap vss sky130_fd_pr__cap_mim_m3_1 W=22.4 L=22.4
CFWIRE column_tap vss 5f

* vcm buffer
* Class-AB source followers, two units a side, so that vcm sinks as well as it sources.
* A follower and a PMOS diode on a two-unit sink put the PMOS gate one Vsg under the tap's follower level.
* The PMOS wells sit on their sources, because at 0.8 V of body bias the PMOS gate had no room left at ss_cold.
* Units are W/L 8 (NMOS) and 23 (PMOS) for a high gm/Id, at short L to keep the gate charge low. The short
* PMOS lets the output pair run at 1.3 to 2.1 times the replica current over the corners.
* The replica runs at two units, so that the PMOS gate settles within a few ns after a rail reset.
XVRN vdd column_tap vcm_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVRN2 vdd column_tap vcm_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVRP vcm_pgate vcm_pgate vcm_replica vcm_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XVRP2 vcm_pgate vcm_pgate vcm_replica vcm_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XVRS vcm_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XVRS2 vcm_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output pair
XVNA vdd column_tap vcm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVNB vdd column_tap vcm vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XVPA vss vcm_pgate vcm vcm sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XVPB vss vcm_pgate vcm vcm sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* 4 pF against the swing that int2's input gate carries back
XC1 vcm vss sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7

* vdump follower
* The same buffer. Twelve units a side take a reset from the rails to within 5 mV of vcm after 8 cycles
* at ss_cold, where eight left 5.4 mV.
* The PMOS gate carries no MIM. Its wells sit on vdump, and a held gate took longer to recover after a reset.
XDRN vdd column_tap vdump_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDRN2 vdd column_tap vdump_replica vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDRP vdump_pgate vdump_pgate vdump_replica vdump_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDRP2 vdump_pgate vdump_pgate vdump_replica vdump_replica sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
XDRS vdump_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
XDRS2 vdump_pgate vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 as=0.58 ad=0.58 ps=4.58 pd=4.58
* output pair
XDNA vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNB vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNC vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDND vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNE vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNF vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNG vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNH vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNI vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNJ vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNK vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
XDNL vdd column_tap vdump vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58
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
* 10 pF against the 6 fF from q to vdump in the feedback's layout, whose 11 fC a decision moved
* vdump 2.1 mV on 6 pF
XC2 vdump vss sky130_fd_pr__cap_mim_m3_1 W=70.7 L=70.7

.ends caber_buffers
