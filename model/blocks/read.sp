* ------------------------------------------------------------------------------------------------
* read.sp  whole-path transistor read of the model bench
* ------------------------------------------------------------------------------------------------

.include benches/inc/macro_rig.inc
.include benches/inc/initial_model_read.inc
.include benches/inc/stim_model_read.inc

* Row 10 holds 0x5555 and the DOUT latches 0xAAAA from the start, so the one read moves every
* DOUT, as the last read of the read_path bench does.
.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

.control
set num_threads=1
* KLU, device bypass, step and uic start as in the macro bench
option klu
option bypass=1
tran 250p 30n uic
set wr_singlescale
set wr_vecnames
wrdata model_read.dat v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
quit 0
.endc
