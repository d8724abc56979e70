* ------------------------------------------------------------------------------------------------
* butterfly.sp  read butterfly of the accessed cell, for the datasheet
* ------------------------------------------------------------------------------------------------

* The SNM rig writes butterfly.dat itself and prints nothing.
.include benches/snm.sp

.end
