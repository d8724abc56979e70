* ------------------------------------------------------------------------------------------------
* column.sp  column periphery: precharge, write driver, sense amp
* ------------------------------------------------------------------------------------------------

.include netlists/precharge.sp
.include netlists/write_driver.sp
.include netlists/sense_amp.sp

.subckt column BL BLB PRE_N WDE BOOST SAE D DOUT VDD VSS
xpre BL BLB PRE_N VDD                  precharge
xwd  BL BLB D WDE BOOST VDD VSS        write_driver
xsa  BL BLB SAE DOUT VDD VSS           sense_amp
.ends column
