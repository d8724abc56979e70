* The cells of bench snm
* bitcell
.subckt bitcell BL BLB WL VDDA VSS
.ends
