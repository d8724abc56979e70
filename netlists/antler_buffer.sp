* ------------------------------------------------------------------------------------------------
* antler_buffer.sp  16 x 16 SRAM macro top
* ------------------------------------------------------------------------------------------------

.include netlists/array.sp

.subckt antler_buffer
+ A_Q0 A_Q1 A_Q2 A_Q3
+ D_Q0 D_Q1 D_Q2 D_Q3 D_Q4 D_Q5 D_Q6 D_Q7 D_Q8 D_Q9 D_Q10 D_Q11 D_Q12 D_Q13 D_Q14 D_Q15
+ PRE_N WLE WDE BOOST SAE
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ VDD VDDA VSS

* ------------------------------------------------------------------------------------------------
* Row decoder and array
* ------------------------------------------------------------------------------------------------

xrow A_Q0 A_Q1 A_Q2 A_Q3 WLE PRE_N
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VDD VSS rowdec

xarr
+ bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ VDDA VSS array

* ------------------------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------------------------

xcol0  bl0  blb0  PRE_N WDE BOOST SAE D_Q0  DOUT0  VDD VSS column
xcol1  bl1  blb1  PRE_N WDE BOOST SAE D_Q1  DOUT1  VDD VSS column
xcol2  bl2  blb2  PRE_N WDE BOOST SAE D_Q2  DOUT2  VDD VSS column
xcol3  bl3  blb3  PRE_N WDE BOOST SAE D_Q3  DOUT3  VDD VSS column
xcol4  bl4  blb4  PRE_N WDE BOOST SAE D_Q4  DOUT4  VDD VSS column
xcol5  bl5  blb5  PRE_N WDE BOOST SAE D_Q5  DOUT5  VDD VSS column
xcol6  bl6  blb6  PRE_N WDE BOOST SAE D_Q6  DOUT6  VDD VSS column
xcol7  bl7  blb7  PRE_N WDE BOOST SAE D_Q7  DOUT7  VDD VSS column
xcol8  bl8  blb8  PRE_N WDE BOOST SAE D_Q8  DOUT8  VDD VSS column
xcol9  bl9  blb9  PRE_N WDE BOOST SAE D_Q9  DOUT9  VDD VSS column
xcol10 bl10 blb10 PRE_N WDE BOOST SAE D_Q10 DOUT10 VDD VSS column
xcol11 bl11 blb11 PRE_N WDE BOOST SAE D_Q11 DOUT11 VDD VSS column
xcol12 bl12 blb12 PRE_N WDE BOOST SAE D_Q12 DOUT12 VDD VSS column
xcol13 bl13 blb13 PRE_N WDE BOOST SAE D_Q13 DOUT13 VDD VSS column
xcol14 bl14 blb14 PRE_N WDE BOOST SAE D_Q14 DOUT14 VDD VSS column
xcol15 bl15 blb15 PRE_N WDE BOOST SAE D_Q15 DOUT15 VDD VSS column

* ------------------------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------------------------

* control lines cross 16 column pitches, about 50 um at 0.15 fF/um
cw_pre   PRE_N VSS 7.5f
cw_wle   WLE   VSS 2f
cw_wde   WDE   VSS 7.5f
cw_boost BOOST VSS 7.5f
cw_sae   SAE   VSS 7.5f

* address lines into the predecoders, about 15 um
cw_a0    A_Q0  VSS 2.3f
cw_a1    A_Q1  VSS 2.3f
cw_a2    A_Q2  VSS 2.3f
cw_a3    A_Q3  VSS 2.3f

* data lines, about 10 um each into the column
cw_d0    D_Q0  VSS 1.5f
cw_d1    D_Q1  VSS 1.5f
cw_d2    D_Q2  VSS 1.5f
cw_d3    D_Q3  VSS 1.5f
cw_d4    D_Q4  VSS 1.5f
cw_d5    D_Q5  VSS 1.5f
cw_d6    D_Q6  VSS 1.5f
cw_d7    D_Q7  VSS 1.5f
cw_d8    D_Q8  VSS 1.5f
cw_d9    D_Q9  VSS 1.5f
cw_d10   D_Q10 VSS 1.5f
cw_d11   D_Q11 VSS 1.5f
cw_d12   D_Q12 VSS 1.5f
cw_d13   D_Q13 VSS 1.5f
cw_d14   D_Q14 VSS 1.5f
cw_d15   D_Q15 VSS 1.5f

.ends antler_buffer
