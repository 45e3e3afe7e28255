* The cells of bench wake
* refcore, extracted by Magic
.subckt refcore VDD VSS
.ends
