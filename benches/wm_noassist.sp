* ------------------------------------------------------------------------------------------------
* wm_noassist.sp  write margin, ASSIST pin held low
* ------------------------------------------------------------------------------------------------

.param assist = 0
.include benches/inc/write_margin.sp

.end
