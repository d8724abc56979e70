* ------------------------------------------------------------------------------------------------
* wm.sp  write margin, ASSIST pin as the chip drives it
* ------------------------------------------------------------------------------------------------

.param assist = {vdd <= 1.5 ? 1 : 0}
.include benches/inc/write_margin.sp

.end
