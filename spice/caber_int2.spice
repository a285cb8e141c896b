* caber_int2: second gm-C integrator, lvt NMOS-input folded cascode into 0.5 pF

.subckt caber_int2 vdd vss v1 vcm vrst rst_int v2 vbp vbpc vbn vbnc

* tail, 1.5 unit sinks, so that gm2 drives 0.5 pF of MIM and the comparator's 0.23 pF at about 3.3 MHz
XMtail tail vbn vss vss sky130_fd_pr__nfet_01v8 W=3 L=4 as=0.87 ad=0.87 ps=6.58 pd=6.58

* input pair
* Wide, so that it runs in weak inversion with a low Vgs and the tail keeps 0.25 V at the lowest vcm, and L=2 for output resistance.
XMin1 fold1 v1 tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMin2 fold2 vcm tail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 as=4.64 ad=4.64 ps=32.58 pd=32.58

* folding sources, 1.25 units each: the pair's 0.75 uA plus 0.5 uA for each cascode branch
XMsrc1 fold1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=4 as=1.45 ad=1.45 ps=10.58 pd=10.58
XMsrc2 fold2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=4 as=1.45 ad=1.45 ps=10.58 pd=10.58

* PMOS cascodes
* W/L 8/2: their gate capacitance at the fold nodes against 15 uS of cascode gm sets int2's excess delay,
* which the loop sees as delay in its outer path. W 32 L 3 gave 18 ns and long limit cycles; this gives about 9 ns.
XMpc1 mirror vbpc fold1 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58
XMpc2 v2 vbpc fold2 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 as=2.32 ad=2.32 ps=16.58 pd=16.58

* wide-swing mirror at 0.5 uA
* Cascodes W/L 2/2 at 0.5 uA are near the unit cascode's density, so vbnc still holds the sinks near 0.25 V.
* Sinks W/L 1/2 keep the mirror node small; their mismatch only shifts v1's resting level.
XMnc1 mirror vbnc sink1 vss sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMnc2 v2 vbnc sink2 vss sky130_fd_pr__nfet_01v8 W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMn1 sink1 mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMn2 sink2 mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* integrating capacitor, 0.5 pF
* The comparator's 96 um2 input pair adds about 0.23 pF on v2, which gm2 is sized to drive as well.
XCint v2 vss sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8

* reset inverter, minimum size
XMrstn rst_b rst_int vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMrstp rst_b rst_int vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* reset gate to vrst
* Both halves are lvt so that the gate still conducts near vcm at 1.62 V, and L=0.5 keeps their leakage low when off.
* About 8 kohm at ss_cold, so the residue of int2's own output current during reset stays near 1 mV.
XMrn v2 rst_int vrst vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMrp v2 rst_b vrst vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58

.ends caber_int2
