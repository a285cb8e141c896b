* caber-read sense channel, a bank of one column: the bias, the column buffers and four blocks
.subckt caber_channel vdd vss bl ref clk cal rst_int trim0 trim1 trim2 trim3 trim4 q

xbias vdd vss vbp vbpc vbn vbnc tap caber_bias
xbuffers vdd vss tap vbn vcm vdump caber_buffers

* loop
xint1 vdd vss bl ref cal rst_int vdump v1 vbp vbpc vbn vbnc caber_int1
xint2 vdd vss v1 vcm vdump rst_int v2 vbp vbpc vbn vbnc caber_int2
xcomparator vdd vss clk v2 vcm q qb vbn caber_comparator
xfeedback vdd vss v1 v2 vdump q qb trim0 trim1 trim2 trim3 trim4 vbp vbpc vbn vbnc caber_feedback

* wire loads between blocks, estimates
cwire_v1 v1 vss 5f
cwire_v2 v2 vss 4f
cwire_vcm vcm vss 6f
cwire_vdump vdump vss 6f
cwire_q q vss 4f
cwire_qb qb vss 4f

.ends caber_channel
