* The cells of bench int1_ac
* caber_int1, extracted by the project
* caber_int1
.subckt caber_int1 vdd vss
.ends
* caber_bias
.subckt caber_bias vdd vss
.ends
