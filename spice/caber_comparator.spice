* caber_comparator: preamplifier, StrongARM latch and SR latch, q high when v2 < vcm

.subckt caber_comparator vdd vss clk v2 vcm q qb vbn

* clock buffer, small, drives the latch tail and four precharge gates
XMck1n clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMck1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMck2n clki clkb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMck2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* first stage tail, thirty units (30 uA): with the 20 kohm loads each stage's pole sits near 300 MHz,
* so the decision follows v2 about 2 ns late (0.2 of a clock period) and the loop keeps its short limit cycles
XMpt1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 W=60 L=4 as=17.4 ad=17.4 ps=120.58 pd=120.58

* first stage input pair, 96 um2 each for offset (about 0.8 mV sigma), lvt for headroom at the lowest vcm
* 72 um2 gave 5.1 mV at 3 sigma over 10 samples, 48 um2 with the smaller second pair 7.4 mV.
XMpa1 av v2 tail1 vss sky130_fd_pr__nfet_01v8_lvt W=32 L=3 as=9.28 ad=9.28 ps=64.58 pd=64.58
XMpa2 ac reference tail1 vss sky130_fd_pr__nfet_01v8_lvt W=32 L=3 as=9.28 ad=9.28 ps=64.58 pd=64.58

* reference filter, 50 kohm and 4 pF
* The tail follows about half of v2's swing and this gate carries it back. The filter keeps it on the
* reference node and off vcm, which is int2's reference too. It carries no current, so it adds no offset.
* The decision kick also settles here more slowly, which raised the hysteresis at v2 to about 0.08 mV.
XRref vcm reference vss sky130_fd_pr__res_high_po w=0.35 l=54
XCref reference vss sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7

* first stage loads, 20 kohm, gain about 5.7 at 15 uA a side
* Resistor loads add no threshold mismatch, and I*R over n*UT holds the gain because the bias current goes as UT/R.
* W 1.41 um, sixteen times the area of W 0.35 um for the same value, for their own mismatch (design notes, Comparator)
XRa1 vdd av vss sky130_fd_pr__res_high_po w=1.41 l=84
XRa2 vdd ac vss sky130_fd_pr__res_high_po w=1.41 l=84

* second stage tail, eight units (8 uA), 4 uA a side into 60 kohm
XMpt2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 W=16 L=4 as=4.64 ad=4.64 ps=32.58 pd=32.58

* second stage input pair, W/L 5.66/0.85: its offset (about 2.5 mV) over the first stage's gain adds 0.45 mV,
* and its gates still load the first stage lightly (0.4 ns more lag than W/L 4/0.6, 2.4 ns at tt).
* W/L 2/0.3 added 1.7 mV and made 3 sigma 7.4 mV.
XMpb1 pc av tail2 vss sky130_fd_pr__nfet_01v8 W=5.66 L=0.85 as=1.64 ad=1.64 ps=11.9 pd=11.9
XMpb2 pv ac tail2 vss sky130_fd_pr__nfet_01v8 W=5.66 L=0.85 as=1.64 ad=1.64 ps=11.9 pd=11.9

* second stage loads, 60 kohm, outputs about 0.3 V under vdd for a fast latch
XRb1 vdd pc vss sky130_fd_pr__res_high_po w=0.35 l=64
XRb2 vdd pv vss sky130_fd_pr__res_high_po w=0.35 l=64

* StrongARM tail and input pair, small, the preamplifier gain covers most of their offset
XMlt ltail clki vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMli1 dv pv ltail vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMli2 dc pc ltail vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58

* cross-coupled pair, minimum for speed
XMln1 lv lc dv vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMln2 lc lv dc vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMlp1 lv lc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMlp2 lc lv vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* precharge of outputs and inner nodes, minimum
XMr1 lv clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMr2 lc clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMr3 dv clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMr4 dc clki vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42

* latch output inverters, minimum
* Keep these between the StrongARM and the SR latch. The SR latch loads its two inputs differently in each state,
* and driven directly it gave the StrongARM about 10 mV of hysteresis (0.4 mV at v2).
XMo1n sv lv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMo1p sv lv vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMo2n sc lc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMo2p sc lc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* SR latch, NOR pair, minimum size
XMs1n sqb sv vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMs2n sqb sq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMs1p s1 sv vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMs2p sqb sq s1 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMs3n sq sc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMs4n sq sqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMs3p s2 sc vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMs4p sq sqb s2 vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26

* output drivers, second inverter twice the first for the switches and the logic input
XMq1n qi sq vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMq1p qi sq vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMq2n q qi vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMq2p q qi vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94
XMqb1n qbi sqb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
XMqb1p qbi sqb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMqb2n qb qbi vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26
XMqb2p qb qbi vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94

* wire loads, estimates
Cav av vss 2f
Cac ac vss 2f
Cpv pv vss 2f
Cpc pc vss 2f
Cdv dv vss 1f
Cdc dc vss 1f
Clv lv vss 1f
Clc lc vss 1f

.ends caber_comparator
