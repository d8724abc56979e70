* words: a different word at every address, written and read back

.include benches/inc/macro_rig.inc
.include benches/inc/initial_state.inc
.include benches/inc/stim_words.inc

.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* NBL nodes, by their names in the extracted column
.save v(xm.xcol0.xwd_nbl) v(xm.xcol1.xwd_nbl) v(xm.xcol2.xwd_nbl) v(xm.xcol3.xwd_nbl) v(xm.xcol4.xwd_nbl) v(xm.xcol5.xwd_nbl) v(xm.xcol6.xwd_nbl) v(xm.xcol7.xwd_nbl) v(xm.xcol8.xwd_nbl) v(xm.xcol9.xwd_nbl) v(xm.xcol10.xwd_nbl) v(xm.xcol11.xwd_nbl) v(xm.xcol12.xwd_nbl) v(xm.xcol13.xwd_nbl) v(xm.xcol14.xwd_nbl) v(xm.xcol15.xwd_nbl)

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
* KLU is about a third faster on the whole macro, and device bypass cut the CPU time at ss_cold by
* a further 28% with read access within 0.3% and the NBL depth within 3 mV. The run starts from
* initial_state.inc with uic, because the operating point needed two minutes of gmin stepping at
* sf_cold.
option klu
option bypass=1
let tran_step = 250e-12 * step_factor
tran $&tran_step 650n uic
set wr_singlescale
set wr_vecnames
wrdata macro_reads.dat v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* deepest NBL node of any column
let nbl_v = vecmin(v(xm.xcol0.xwd_nbl))
let depth = vecmin(v(xm.xcol1.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol2.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol3.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol4.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol5.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol6.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol7.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol8.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol9.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol10.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol11.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol12.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol13.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol14.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol15.xwd_nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
echo "nbl_v = $&nbl_v"
.endc

.end
