* ------------------------------------------------------------------------------------------------
* read.sp  one read through the whole macro, for the datasheet
* ------------------------------------------------------------------------------------------------

.include benches/inc/macro_rig.inc
.include benches/inc/initial_state.inc
.include benches/inc/stim_read_path.inc

* The plotted read is the last slot of stim_read_path.inc: row 10 holding 0x5555, E0 at 70 ns.
* Bit 0 holds 1, so BLB0 falls and DOUT0 rises from the 0 left by the read before it.
.save v(clk) v(sae) v(xm.wl10) v(xm.bl0) v(xm.blb0) v(dout0)

.control
* KLU, device bypass and the uic start of the macro bench
option klu
option bypass=1
tran 50p 90n uic

let clk  = v(clk)
let wl   = v(xm.wl10)
let bl   = v(xm.bl0)
let blb  = v(xm.blb0)
let sae  = v(sae)
let dout = v(dout0)
set wr_singlescale
set wr_vecnames
wrdata read.dat clk wl bl blb sae dout
.endc

.end
