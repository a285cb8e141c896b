* caber-read bank of two columns on one bias, from the operating point with restored codes.
* The logic, the array's cells and its write driver run in Icarus through d_cosim; the deck that
* includes this names the compiled host for its sequence.

.include ../spice/caber_channel.spice

* KLU solves the extracted channel in about three quarters of the default solver's time
.options klu

Vdd vdd 0 {vdd}

* clock, 100 MHz through the clock driver's resistance
Vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
Rclock clock_source clk 200

* 16 mV reference behind its divider's impedance, shared by the bank
Vreference reference_source 0 16m
Rreference reference_source ref 10k
Creference ref 0 1p

xbias vdd 0 vbp vbpc vbn vbnc tap caber_bias
xcolumn0 vdd 0 bl0 ref clk cal rst_int trim0 trim1 trim2 trim3 trim4 q0 tap vbp vbpc vbn vbnc caber_column
xcolumn1 vdd 0 bl1 ref clk cal rst_int trim5 trim6 trim7 trim8 trim9 q1 tap vbp vbpc vbn vbnc caber_column

* array model: each column's cell from 0.2 V, 10 kohm sneak path, 1 pF bitline
* The P resistances spread so that no fixed threshold reads both cells of a spread bank: in the
* small bank a P cell of 250k beside an AP cell of 240k (185k when P), in the large bank an AP
* cell of 120k (92.3k when P) beside a P cell of 125k. Bank 2 holds nominal cells of 200k and 260k.
* AP is 1.3 times P, and the host's array sets each cell's state as a write ends.
Vread read 0 0.2
Bcell0 read bl0 I = v(read, bl0) / ((v(bank1) > 0.9 ? 200k : (v(bank0) > 0.9 ? 92.3k : 250k))
+ * (1 + 0.3 * u(v(ap0) - 0.9)))
Bcell1 read bl1 I = v(read, bl1) / ((v(bank1) > 0.9 ? 200k : (v(bank0) > 0.9 ? 125k : 185k))
+ * (1 + 0.3 * u(v(ap1) - 0.9)))
Rsneak0 bl0 0 10k
Rsneak1 bl1 0 10k
Cbitline0 bl0 0 1p
Cbitline1 bl1 0 1p

* write driver: 1 kohm to 0.6 V on each bitline that a write drives
Bwrite0 bl0 0 I = (v(bl0) - 0.6) / 1k * v(writing0) / {vdd}
Bwrite1 bl1 0 I = (v(bl1) - 0.6) / 1k * v(writing1) / {vdd}

* logic, array and the user's reads, one threshold at vdd/2 in the bridges, as in the channel harness.
ain [clk q1 q0] [clk_d q1_d q0_d] to_logic
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=20p fall_delay=20p)
ahost [clk_d q1_d q0_d] [cal_d rst_int_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d
+ trim0_d ready_d ap1_d ap0_d bank1_d bank0_d writing1_d writing0_d window_d] host
aout [cal_d rst_int_d trim9_d trim8_d trim7_d trim6_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [cal_drive rst_int_drive trim9_drive trim8_drive trim7_drive trim6_drive trim5_drive trim4_drive trim3_drive
+ trim2_drive trim1_drive trim0_drive] to_analog
aarray [ready_d ap1_d ap0_d bank1_d bank0_d writing1_d writing0_d window_d]
+ [ready ap1 ap0 bank1 bank0 writing1 writing0 window] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=100p t_fall=100p input_load=1f)

* logic output drive
Rcal cal_drive cal 1k
Rrst_int rst_int_drive rst_int 1k
Rtrim0 trim0_drive trim0 1k
Rtrim1 trim1_drive trim1 1k
Rtrim2 trim2_drive trim2 1k
Rtrim3 trim3_drive trim3 1k
Rtrim4 trim4_drive trim4 1k
Rtrim5 trim5_drive trim5 1k
Rtrim6 trim6_drive trim6 1k
Rtrim7 trim7_drive trim7 1k
Rtrim8 trim8_drive trim8 1k
Rtrim9 trim9_drive trim9 1k

* logic input load on q
Cq0_load q0 0 2f
Cq1_load q1 0 2f
