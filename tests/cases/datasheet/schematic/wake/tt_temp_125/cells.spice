* The cells of bench wake
.subckt refcore VDD VSS
.ends
