* ------------------------------------------------------------------------------------------------
* rowdec.sp  predecoded row decoder with word-line drivers
* ------------------------------------------------------------------------------------------------

* Every PMOS that is off in standby is pfet_01v8_hvt at L = 0.18 um. At ff, 1.95 V, 125 C it
* leaks about 40 pA/um, where pfet_01v8 at 0.15 um leaks about 200 nA/um, and it keeps about
* 85% of the drive of the hvt device at 0.15 um. Pull-ups of NAND gates whose output is high in
* standby see no voltage across them and stay pfet_01v8.

* ------------------------------------------------------------------------------------------------
* Address complement
* ------------------------------------------------------------------------------------------------
.subckt rowdec_inv_addr A Y VDD VSS
xp   Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=2.0  l=0.18 ad=0.58  as=0.58  pd=4.58  ps=4.58
xn   Y    A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends rowdec_inv_addr

* ------------------------------------------------------------------------------------------------
* Precharge interlock buffer
* ------------------------------------------------------------------------------------------------
* input stage, light load on the PRE_N line
.subckt rowdec_inv_pre1 A Y VDD VSS
xp   Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xn   Y    A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
.ends rowdec_inv_pre1

* eight predecode gate inputs, about 70 fF
.subckt rowdec_inv_pre2 A Y VDD VSS
xp   Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=8.0  l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58
xn   Y    A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
.ends rowdec_inv_pre2

* ------------------------------------------------------------------------------------------------
* Low predecoder gates (A1:A0, PRE_N)
* ------------------------------------------------------------------------------------------------
* EN is at the top of the stack, nearest the output, because it arrives last
.subckt rowdec_nand3_low A B EN Y VDD VSS
xpa  Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpb  Y    B     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xpc  Y    EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnc  Y    EN    m2   VSS  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xnb  m2   B     m1   VSS  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
xna  m1   A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
.ends rowdec_nand3_low

* four row gates and 48 um of predecode wire, about 36 fF
.subckt rowdec_inv_low A Y VDD VSS
xp   Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=8.0  l=0.18 ad=2.32  as=2.32  pd=16.58 ps=16.58
xn   Y    A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends rowdec_inv_low

* ------------------------------------------------------------------------------------------------
* High predecoder gates (A3:A2, WLE, PRE_N)
* ------------------------------------------------------------------------------------------------
* WLE is at the top of the stack, nearest the output, because it arrives last
.subckt rowdec_nand4_high A B EN WLE Y VDD VSS
* pull-ups sized for the word line's fall at the end of the pulse
xpa  Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpb  Y    B     VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpc  Y    EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xpd  Y    WLE   VDD  VDD  sky130_fd_pr__pfet_01v8     w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
* stack of four at 5 um, close to one device of 1.25 um
xnd  Y    WLE   m3   VSS  sky130_fd_pr__nfet_01v8     w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
xnc  m3   EN    m2   VSS  sky130_fd_pr__nfet_01v8     w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
xnb  m2   B     m1   VSS  sky130_fd_pr__nfet_01v8     w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
xna  m1   A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=5.0  l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
.ends rowdec_nand4_high

* four row gates and 48 um of predecode wire, about 36 fF, on the WLE path
.subckt rowdec_inv_high A Y VDD VSS
xp   Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=12.0 l=0.18 ad=3.48  as=3.48  pd=24.58 ps=24.58
xn   Y    A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
.ends rowdec_inv_high

* ------------------------------------------------------------------------------------------------
* Row gate and word-line driver
* ------------------------------------------------------------------------------------------------
* The high predecode line (B) is at the top of the stack, because it carries WLE.
.subckt rowdec_nand2_row A B Y VDD VSS
* Weak, long pull-ups on purpose. A fast rising input couples the word-line driver's gate charge
* into the word line and lifts it about 80 mV above VDD as it falls, which breaks WL - BL <= 1.98 V
* at 1.95 V. The slow edge lets the driver's NMOS sink that charge and costs about 0.3 ns of
* word-line fall.
xpa  Y    A     VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42  ps=1.42
xpb  Y    B     VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.30 ad=0.122 as=0.122 pd=1.42  ps=1.42
xnb  Y    B     mid  VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xna  mid  A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
.ends rowdec_nand2_row

* 32 pass gates and 48 um of wire, about 30 fF
.subckt rowdec_driver A WL VDD VSS
xp   WL   A     VDD  VDD  sky130_fd_pr__pfet_01v8_hvt w=11.0 l=0.18 ad=3.19  as=3.19  pd=22.58 ps=22.58
xn   WL   A     VSS  VSS  sky130_fd_pr__nfet_01v8     w=3.0  l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58
.ends rowdec_driver

* ------------------------------------------------------------------------------------------------
* Row decoder
* ------------------------------------------------------------------------------------------------
.subckt rowdec A0 A1 A2 A3 WLE PRE_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS

* address complement
xinv0 A0 A0B VDD VSS rowdec_inv_addr
xinv1 A1 A1B VDD VSS rowdec_inv_addr
xinv2 A2 A2B VDD VSS rowdec_inv_addr
xinv3 A3 A3B VDD VSS rowdec_inv_addr

* precharge interlock
* Both predecoders take PRE_N two gates late. On a read, A_Q, PRE_N and WLE all change at E0,
* and the delay lets the address settle before any predecode line opens.
xpre1 PRE_N PREB VDD VSS rowdec_inv_pre1
xpre2 PREB  PRED VDD VSS rowdec_inv_pre2

* low predecoder, P(A1 A0)
* Gated as well, so every P line is low before E0. Ungated, the old P line would have to
* fall before the new Q line rises on a read, a race that the address can lose.
xnlo0 A0B A1B PRED  PB0 VDD VSS rowdec_nand3_low
xnlo1 A0  A1B PRED  PB1 VDD VSS rowdec_nand3_low
xnlo2 A0B A1  PRED  PB2 VDD VSS rowdec_nand3_low
xnlo3 A0  A1  PRED  PB3 VDD VSS rowdec_nand3_low
xilo0 PB0 P0 VDD VSS rowdec_inv_low
xilo1 PB1 P1 VDD VSS rowdec_inv_low
xilo2 PB2 P2 VDD VSS rowdec_inv_low
xilo3 PB3 P3 VDD VSS rowdec_inv_low

* high predecoder, Q(A3 A2), open only while WLE is high and the precharge is off
xnhi0 A2B A3B PRED  WLE QB0 VDD VSS rowdec_nand4_high
xnhi1 A2  A3B PRED  WLE QB1 VDD VSS rowdec_nand4_high
xnhi2 A2B A3  PRED  WLE QB2 VDD VSS rowdec_nand4_high
xnhi3 A2  A3  PRED  WLE QB3 VDD VSS rowdec_nand4_high
xihi0 QB0 Q0 VDD VSS rowdec_inv_high
xihi1 QB1 Q1 VDD VSS rowdec_inv_high
xihi2 QB2 Q2 VDD VSS rowdec_inv_high
xihi3 QB3 Q3 VDD VSS rowdec_inv_high

* rows, WL(4 j + i) = P(i) and Q(j)
xrow0  P0 Q0 WLB0  VDD VSS rowdec_nand2_row
xrow1  P1 Q0 WLB1  VDD VSS rowdec_nand2_row
xrow2  P2 Q0 WLB2  VDD VSS rowdec_nand2_row
xrow3  P3 Q0 WLB3  VDD VSS rowdec_nand2_row
xrow4  P0 Q1 WLB4  VDD VSS rowdec_nand2_row
xrow5  P1 Q1 WLB5  VDD VSS rowdec_nand2_row
xrow6  P2 Q1 WLB6  VDD VSS rowdec_nand2_row
xrow7  P3 Q1 WLB7  VDD VSS rowdec_nand2_row
xrow8  P0 Q2 WLB8  VDD VSS rowdec_nand2_row
xrow9  P1 Q2 WLB9  VDD VSS rowdec_nand2_row
xrow10 P2 Q2 WLB10 VDD VSS rowdec_nand2_row
xrow11 P3 Q2 WLB11 VDD VSS rowdec_nand2_row
xrow12 P0 Q3 WLB12 VDD VSS rowdec_nand2_row
xrow13 P1 Q3 WLB13 VDD VSS rowdec_nand2_row
xrow14 P2 Q3 WLB14 VDD VSS rowdec_nand2_row
xrow15 P3 Q3 WLB15 VDD VSS rowdec_nand2_row
xdrv0  WLB0  WL0  VDD VSS rowdec_driver
xdrv1  WLB1  WL1  VDD VSS rowdec_driver
xdrv2  WLB2  WL2  VDD VSS rowdec_driver
xdrv3  WLB3  WL3  VDD VSS rowdec_driver
xdrv4  WLB4  WL4  VDD VSS rowdec_driver
xdrv5  WLB5  WL5  VDD VSS rowdec_driver
xdrv6  WLB6  WL6  VDD VSS rowdec_driver
xdrv7  WLB7  WL7  VDD VSS rowdec_driver
xdrv8  WLB8  WL8  VDD VSS rowdec_driver
xdrv9  WLB9  WL9  VDD VSS rowdec_driver
xdrv10 WLB10 WL10 VDD VSS rowdec_driver
xdrv11 WLB11 WL11 VDD VSS rowdec_driver
xdrv12 WLB12 WL12 VDD VSS rowdec_driver
xdrv13 WLB13 WL13 VDD VSS rowdec_driver
xdrv14 WLB14 WL14 VDD VSS rowdec_driver
xdrv15 WLB15 WL15 VDD VSS rowdec_driver

* predecode wires along the decoder, which is as tall as the array with its dummy rows,
* 18 x 2.65 um = 47.7 um at 0.15 fF/um
cp0 P0 VSS 7.2f
cp1 P1 VSS 7.2f
cp2 P2 VSS 7.2f
cp3 P3 VSS 7.2f
cq0 Q0 VSS 7.2f
cq1 Q1 VSS 7.2f
cq2 Q2 VSS 7.2f
cq3 Q3 VSS 7.2f

* enable wires to the predecode gates
cwle  WLE   VSS 2f
cpred PRED  VSS 3f

.ends rowdec
