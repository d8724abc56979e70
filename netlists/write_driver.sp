* ------------------------------------------------------------------------------------------------
* write_driver.sp  write driver with negative-bitline boost
* ------------------------------------------------------------------------------------------------

* ------------------------------------------------------------------------------------------------
* Local gates
* ------------------------------------------------------------------------------------------------

* high-threshold pull-ups, since most of them are off in standby
.subckt wd_inv A Y VDD VSS wn=0.42 wp=0.84 nlen=0.15 plen=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8     w={wn} l={nlen} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w={wp} l={plen} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends wd_inv

.subckt wd_nor2 A B Y VDD VSS
xna Y   A VSS VSS sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
xnb Y   B VSS VSS sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.0928 as=0.1856 pd=0.93 ps=1.86
xpa mid A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.10
xpb Y   B mid VDD sky130_fd_pr__pfet_01v8_hvt w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.10 ps=1.55
.ends wd_nor2

* ------------------------------------------------------------------------------------------------
* Write driver
* ------------------------------------------------------------------------------------------------
.subckt write_driver BL BLB D WDE BOOST VDD VSS

* data and enable decode
xwden WDE  wde_n VDD VSS wd_inv
xdn   D    d_n   VDD VSS wd_inv
xgbl  D    wde_n gbl  VDD VSS wd_nor2
xgblb d_n  wde_n gblb VDD VSS wd_nor2

* pull-downs into the NBL node, bitline to 0 within about 1.5 ns of WDE at ss, 1.4 V, -40 C
xpdbl  BL  gbl  nbl VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdblb BLB gblb nbl VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp, wider than the pull-downs so that it adds little to the write path
xclamp nbl clamp_g VSS VSS sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=0.58 pd=9.16 ps=4.58

* BOOST buffer, its output is the clamp gate (high at rest)
xbst BOOST clamp_g VDD VSS wd_inv wn=1.0 wp=2.0

* plate chain from the clamp gate. The first stage switches low, so the plate starts to fall only
* once the clamp gate is near VSS, whatever the edge rate of BOOST. The later stages are fast,
* because the selected cell bleeds the kick away through its pull-down within about 1 ns.
xdly1  clamp_g dly1  VDD VSS wd_inv wn=1.0  wp=1.0
xdly2  dly1    dly2  VDD VSS wd_inv wn=0.84 wp=1.68
xdly3  dly2    dly3  VDD VSS wd_inv wn=1.0  wp=3.0
xplate dly3    plate VDD VSS wd_inv wn=4.0  wp=4.0

* boost capacitor and divider capacitor, both MIM, so that the kick is set by their ratio and
* follows their ratio rather than the MIM corner. The kick is VDD * Cb / (Cb + Cd + Cpar), sized for the NBL node at
* -0.37 V at ff, 1.5 V, 125 C, cap high. The divider also holds about twice the charge on the node,
* which the selected cell's pull-up bleeds away more slowly.
xcb nbl plate sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55
xcd nbl VSS   sky130_fd_pr__cap_mim_m3_1 w=4.3  l=4.3

.ends write_driver
