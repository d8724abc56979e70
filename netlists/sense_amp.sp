* ------------------------------------------------------------------------------------------------
* sense_amp.sp  latch sense amplifier with output latch
* ------------------------------------------------------------------------------------------------

* Pull-ups that can be off in standby are high-threshold devices, since pfet_01v8 leaks about
* 0.2 uA/um at ff, 1.95 V, 125 C.
.subckt sa_inv A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=3.5  l=0.15 ad=1.015 as=0.5075 pd=8.16 ps=4.08
.ends sa_inv

.subckt sa_keeper A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sa_keeper

.subckt sense_amp BL BLB SAE DOUT VDD VSS

* ------------------------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------------------------

* Input pair, 10 x 0.4 um (4 um2) each, sized for the offset sigma at about twice the bitline load
* first planned.
xin1 int1 BL  tail VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.40 ad=1.45 as=2.175 pd=11.16 ps=16.74
xin2 int2 BLB tail VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.40 ad=1.45 as=2.175 pd=11.16 ps=16.74

* Tail, straight from the SAE line. A local SAE buffer with a sharp edge raised the offset sigma
* to about 15 mV, because a slower tail turn-on integrates the input longer before the latch
* regenerates.
xtail tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=0.87 as=1.74 pd=7.16 ps=14.32

* Cross-coupled pair, out_n falls when BL is above BLB. A threshold step on the nmos pair moves
* the offset by 1.0 to 1.1 times the step in the extraction at ff_hot, as much as one on the
* inputs, so the nmos are 16/0.3 um in four 4 um fingers (the kit's mismatch grows on narrow
* fingers). At 6/0.3 they gave three quarters of the offset variance. L 0.4 raised that
* sensitivity by 15% in the schematic.
*
* The pmos pair is low-threshold, 10/0.35 um (the kit's shortest lvt pmos). At ss and sf, 1.4 V,
* -40 C, both outputs of a standard-threshold pair settled near 0.6 V, where Vtn + abs(Vtp) is
* close to VDD and neither pair conducts much, so near the threshold the latch had not resolved
* when SAE fell. The output latch then kept its previous state, and the offset followed the
* previous decision by about 11 mV. The low-threshold pair conducts at that level and resolves
* within the pulse.
xln1 out_n out_p int1 VSS sky130_fd_pr__nfet_01v8     w=16.0 l=0.30 ad=2.32 as=3.48  pd=17.16 ps=25.74
xln2 out_p out_n int2 VSS sky130_fd_pr__nfet_01v8     w=16.0 l=0.30 ad=2.32 as=3.48  pd=17.16 ps=25.74
xlp1 out_n out_p VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74
xlp2 out_p out_n VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=10.0 l=0.35 ad=1.45 as=2.175 pd=11.16 ps=16.74

* Reset to VDD while SAE is low. At 0.84 um they left out_p 45 mV low after the 4 ns gap at
* ss_cold with the 16 um latch, which moved the offset by +-21 mV with the previous decision.
xrs1 out_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
xrs2 out_p SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
xrs3 int1  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
xrs4 int2  SAE VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97

* ------------------------------------------------------------------------------------------------
* Output latch and driver
* ------------------------------------------------------------------------------------------------

* Each latch output drives one inverter and one pull-up, so both see the same load whatever the
* held state. DOUT rises one stage after out_n falls and falls two stages after out_p falls. A
* weak keeper pair holds DOUT while the latch is reset.
xbufn out_n set   VDD VSS sa_inv
xbufp out_p reset VDD VSS sa_inv

* DOUT into a flop D pin and 10 fF of wire
xup   DOUT   out_n VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16  as=0.58  pd=9.16 ps=4.58
xdown DOUT   reset VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* mirror node, the same devices on the other side
xupb   dout_n out_p VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4.0 l=0.15 ad=1.16  as=0.58  pd=9.16 ps=4.58
xdownb dout_n set   VSS VSS sky130_fd_pr__nfet_01v8     w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

xkeep1 DOUT   dout_n VDD VSS sa_keeper
xkeep2 dout_n DOUT   VDD VSS sa_keeper

.ends sense_amp
