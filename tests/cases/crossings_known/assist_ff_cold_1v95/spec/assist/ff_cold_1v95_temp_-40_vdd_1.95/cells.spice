* The cells of bench assist
* column, extracted by Magic
.subckt column BL BLB PRE_N WDE BOOST SAE D DOUT VDD VSS
.ends
