* read_kept_levels.sp  set waveforms for the read disturb measures
.param supply = 1.8
.param kick_a = 0.5
.param kick_b = 0.3
.param high_low_a = 1.6
.param high_low_b = 1.7
.param end_a = 1.8
.param end_b = 1.8
.param late_kick = 0.9
vsup vdd 0 {supply}

* Each cell's high node dips to high_low at 4.5 ns and ends at high_end, its low node at the rest
.subckt holds_one gnd high_low=1.8 high_end=1.8
vq  q  gnd pwl(0 1.8 4e-9 1.8 4.5e-9 {high_low} 5e-9 1.8 8e-9 1.8 9e-9 {high_end})
vqb qb gnd pwl(0 0 8e-9 0 9e-9 {1.8 - high_end})
.ends
.subckt holds_zero gnd high_low=1.8 high_end=1.8
vqb qb gnd pwl(0 1.8 4e-9 1.8 4.5e-9 {high_low} 5e-9 1.8 8e-9 1.8 9e-9 {high_end})
vq  q  gnd pwl(0 0 8e-9 0 9e-9 {1.8 - high_end})
.ends
.subckt column_one gnd high_low=1.8 high_end=1.8
xrow0 gnd holds_one high_low={high_low} high_end={high_end}
.ends
.subckt column_zero gnd high_low=1.8 high_end=1.8
xrow0 gnd holds_zero high_low={high_low} high_end={high_end}
.ends
xarr0 0 column_one high_low={high_low_a} high_end={end_a}
xarr1 0 column_zero high_low={high_low_b} high_end={end_b}

* word line open from 2 ns to 7 ns, bitlines dip inside it and again after it
vwl  wl0  0 pwl(0 0 2e-9 0 2.1e-9 {supply} 7e-9 {supply} 7.1e-9 0)
vbl  bl0  0 pwl(0 {supply} 3.5e-9 {supply} 4e-9 {supply - kick_a} 4.5e-9 {supply} 9e-9 {supply} 9.5e-9 {supply - late_kick} 10e-9 {supply})
vblb blb1 0 pwl(0 {supply} 4.5e-9 {supply} 5e-9 {supply - kick_b} 5.5e-9 {supply} 9e-9 {supply} 9.5e-9 {supply - late_kick} 10e-9 {supply})
.control
tran 10p 12n
set kept_word_line = wl0
set kept_supply = vdd
set kept_margin = 0.5
set kept_high = ( xarr0.xrow0.q xarr1.xrow0.qb )
set kept_low = ( xarr0.xrow0.qb xarr1.xrow0.q )
set kept_bitline = ( bl0 blb1 )
.endc
.include benches/inc/read_kept_measure.sp
.end
