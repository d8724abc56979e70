* ------------------------------------------------------------------------------------------------
* read.sp  whole-path transistor read of the model bench
* ------------------------------------------------------------------------------------------------

.include benches/inc/macro_rig.inc
.include benches/inc/initial_model_read.inc
.include benches/inc/stim_model_read.inc

* Row 10 holds 0x5555 and the DOUT latches 0xAAAA from the start, so the one read moves every
* DOUT, as the last read of the read_path bench does.
.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* row 10's word line and the 16 bitline pairs, for the bitline development of the same read
.save v(xm.wl10) v(xm.bl0) v(xm.blb0) v(xm.bl1) v(xm.blb1) v(xm.bl2) v(xm.blb2) v(xm.bl3) v(xm.blb3) v(xm.bl4) v(xm.blb4) v(xm.bl5) v(xm.blb5) v(xm.bl6) v(xm.blb6) v(xm.bl7) v(xm.blb7) v(xm.bl8) v(xm.blb8) v(xm.bl9) v(xm.blb9) v(xm.bl10) v(xm.blb10) v(xm.bl11) v(xm.blb11) v(xm.bl12) v(xm.blb12) v(xm.bl13) v(xm.blb13) v(xm.bl14) v(xm.blb14) v(xm.bl15) v(xm.blb15)

.control
set num_threads=1
* KLU, device bypass, step and uic start as in the macro bench
option klu
option bypass=1
tran 250p 30n uic
set wr_singlescale
set wr_vecnames
wrdata model_read.dat v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
wrdata model_bitlines.dat v(clk) v(vdd) v(xm.wl10) v(xm.bl0) v(xm.blb0) v(xm.bl1) v(xm.blb1) v(xm.bl2) v(xm.blb2) v(xm.bl3) v(xm.blb3) v(xm.bl4) v(xm.blb4) v(xm.bl5) v(xm.blb5) v(xm.bl6) v(xm.blb6) v(xm.bl7) v(xm.blb7) v(xm.bl8) v(xm.blb8) v(xm.bl9) v(xm.blb9) v(xm.bl10) v(xm.blb10) v(xm.bl11) v(xm.blb11) v(xm.bl12) v(xm.blb12) v(xm.bl13) v(xm.blb13) v(xm.bl14) v(xm.blb14) v(xm.bl15) v(xm.blb15)
quit 0
.endc
