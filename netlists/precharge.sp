* ------------------------------------------------------------------------------------------------
* precharge.sp  bitline precharge and equalizer
* ------------------------------------------------------------------------------------------------

.subckt precharge BL BLB PRE_N VDD

* pull-ups, sized to lift 80 fF from -0.40 V to within 20 mV of VDD in 2.3 ns at ss and sf,
* 1.4 V, -40 C
xpbl  BL  PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpblb BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* equalizer
xpeq  BL  PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends precharge
