* column_assist_levels.sp  set waveforms for the assist measures
.param wl_peak = 1.5
.param bl_low = -0.31
.param blb_low = -0.12
.param bl_time = 6e-9
.param blb_time = 9e-9
.param flipped = 0
.param nbl_first = -0.335
.param nbl_second = -0.2
.subckt state gnd level=1 flip=0
vq  q  gnd pwl(0 {level} 8e-9 {level} 8.1e-9 {abs(level - flip)})
vqb qb gnd pwl(0 {1 - level} 8e-9 {1 - level} 8.1e-9 {1 - abs(level - flip)})
.ends
.subckt cells gnd
xrow1 gnd state level=1
xrow2 gnd state level=0
xrow3 gnd state level=1
xrow4 gnd state level=0
xrow5 gnd state level=1
xrow6 gnd state level=0
xrow7 gnd state level=1 flip={flipped}
xrow8 gnd state level=0 flip={flipped}
xrow9 gnd state level=1
xrow10 gnd state level=0
xrow11 gnd state level=1
xrow12 gnd state level=0
xrow13 gnd state level=1 flip={flipped}
xrow14 gnd state level=0
xrow15 gnd state level=1
.ends
xarr 0 cells
.subckt periphery gnd
vnbl xwd_nbl gnd pwl(0 0 4e-9 0 5e-9 {nbl_first} 6e-9 0 11e-9 0 12e-9 {nbl_second} 13e-9 0)
.ends
xcol 0 periphery
vwl  wl0 0 pwl(0 0 2e-9 0 2.1e-9 {wl_peak} 10e-9 {wl_peak} 10.1e-9 0)
vbl  bl  0 pwl(0 1.4 3e-9 0 {bl_time} {bl_low} {bl_time+1e-9} 0 14e-9 0 15e-9 1.4)
vblb blb 0 pwl(0 1.4 3e-9 1.4 {blb_time} {blb_low} {blb_time+1e-9} 1.4)
.control
tran 10p 16n
.endc
.include benches/inc/assist_measure.sp
.end
