* words: a different word at every address, written and read back

.include benches/inc/macro_rig.inc
.include benches/inc/stim_words.inc

.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.save v(xm.xcol0.xwd.nbl) v(xm.xcol1.xwd.nbl) v(xm.xcol2.xwd.nbl) v(xm.xcol3.xwd.nbl) v(xm.xcol4.xwd.nbl) v(xm.xcol5.xwd.nbl) v(xm.xcol6.xwd.nbl) v(xm.xcol7.xwd.nbl) v(xm.xcol8.xwd.nbl) v(xm.xcol9.xwd.nbl) v(xm.xcol10.xwd.nbl) v(xm.xcol11.xwd.nbl) v(xm.xcol12.xwd.nbl) v(xm.xcol13.xwd.nbl) v(xm.xcol14.xwd.nbl) v(xm.xcol15.xwd.nbl)

.control
* KLU is about a third faster on the whole macro
option klu
tran 250p 650n
set wr_singlescale
set wr_vecnames
wrdata macro_reads.dat v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* deepest NBL node of any column
let nbl_v = vecmin(v(xm.xcol0.xwd.nbl))
let depth = vecmin(v(xm.xcol1.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol2.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol3.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol4.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol5.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol6.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol7.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol8.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol9.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol10.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol11.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol12.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol13.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol14.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
let depth = vecmin(v(xm.xcol15.xwd.nbl))
let nbl_v = nbl_v + (depth lt nbl_v) * (depth - nbl_v)
echo "nbl_v = $&nbl_v"
.endc

.end
