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
* Array edge
* ------------------------------------------------------------------------------------------------

* Every word line crosses the dummy column beside its driver, and every bitline the dummy row
* between the array and the periphery. Each takes one drawn cell's wiring (WL 0.946 fF, BL and BLB
* 0.515 fF in the lone cell's extraction).
cw_wl0  wl0   VSS 0.95f
cw_wl1  wl1   VSS 0.95f
cw_wl2  wl2   VSS 0.95f
cw_wl3  wl3   VSS 0.95f
cw_wl4  wl4   VSS 0.95f
cw_wl5  wl5   VSS 0.95f
cw_wl6  wl6   VSS 0.95f
cw_wl7  wl7   VSS 0.95f
cw_wl8  wl8   VSS 0.95f
cw_wl9  wl9   VSS 0.95f
cw_wl10 wl10  VSS 0.95f
cw_wl11 wl11  VSS 0.95f
cw_wl12 wl12  VSS 0.95f
cw_wl13 wl13  VSS 0.95f
cw_wl14 wl14  VSS 0.95f
cw_wl15 wl15  VSS 0.95f

cw_bl0   bl0   VSS 0.5f
cw_blb0  blb0  VSS 0.5f
cw_bl1   bl1   VSS 0.5f
cw_blb1  blb1  VSS 0.5f
cw_bl2   bl2   VSS 0.5f
cw_blb2  blb2  VSS 0.5f
cw_bl3   bl3   VSS 0.5f
cw_blb3  blb3  VSS 0.5f
cw_bl4   bl4   VSS 0.5f
cw_blb4  blb4  VSS 0.5f
cw_bl5   bl5   VSS 0.5f
cw_blb5  blb5  VSS 0.5f
cw_bl6   bl6   VSS 0.5f
cw_blb6  blb6  VSS 0.5f
cw_bl7   bl7   VSS 0.5f
cw_blb7  blb7  VSS 0.5f
cw_bl8   bl8   VSS 0.5f
cw_blb8  blb8  VSS 0.5f
cw_bl9   bl9   VSS 0.5f
cw_blb9  blb9  VSS 0.5f
cw_bl10  bl10  VSS 0.5f
cw_blb10 blb10 VSS 0.5f
cw_bl11  bl11  VSS 0.5f
cw_blb11 blb11 VSS 0.5f
cw_bl12  bl12  VSS 0.5f
cw_blb12 blb12 VSS 0.5f
cw_bl13  bl13  VSS 0.5f
cw_blb13 blb13 VSS 0.5f
cw_bl14  bl14  VSS 0.5f
cw_blb14 blb14 VSS 0.5f
cw_bl15  bl15  VSS 0.5f
cw_blb15 blb15 VSS 0.5f

* Mirrored columns put a bitline 0.48 um from its neighbour's same-side line (BLB0 beside BLB1, BL1
* beside BL2). In the drawn array BLB15 holds 9.64 fF against 8.24 fF for 16 lone cells, so each
* neighbouring pair takes the 1.4 fF that the lone cell does not see, as coupling.
cn_0   blb0  blb1  1.4f
cn_1   bl1   bl2   1.4f
cn_2   blb2  blb3  1.4f
cn_3   bl3   bl4   1.4f
cn_4   blb4  blb5  1.4f
cn_5   bl5   bl6   1.4f
cn_6   blb6  blb7  1.4f
cn_7   bl7   bl8   1.4f
cn_8   blb8  blb9  1.4f
cn_9   bl9   bl10  1.4f
cn_10  blb10 blb11 1.4f
cn_11  bl11  bl12  1.4f
cn_12  blb12 blb13 1.4f
cn_13  bl13  bl14  1.4f
cn_14  blb14 blb15 1.4f

* ------------------------------------------------------------------------------------------------
* Wire loads of the floorplan
* ------------------------------------------------------------------------------------------------

* Lengths at 0.15 fF/um from the floorplan of the drawn pitch (datasheet section 9): the column
* tiles stand in two tiers of 8 x 5.68 um = 45.44 um, tier 2 (odd columns) from 0 to 50 um above
* the controller and tier 1 (even columns) from 50 to 100 um, beside a 16 um driver block. A
* control line rises 75 um in the driver block and crosses each tier at its middle, 8 um of entry
* and 45.44 um of tiles, 182 um in all. PRE_N runs on 25 um to the decoder's interlock above tier 1.
cw_pre   PRE_N VSS 31f
cw_wde   WDE   VSS 27.3f
cw_boost BOOST VSS 27.3f
cw_sae   SAE   VSS 27.3f

* WLE and the address lines rise 100 um to the predecoders at the foot of the word-line drivers,
* with 8 um of entry
cw_wle   WLE   VSS 16.2f
cw_a0    A_Q0  VSS 16.2f
cw_a1    A_Q1  VSS 16.2f
cw_a2    A_Q2  VSS 16.2f
cw_a3    A_Q3  VSS 16.2f

* A data line rises to the middle of its tier and runs about 10 um across to its column: 85 um to
* tier 1 (even columns), 35 um to tier 2 (odd columns)
cw_d0    D_Q0  VSS 12.8f
cw_d1    D_Q1  VSS 5.3f
cw_d2    D_Q2  VSS 12.8f
cw_d3    D_Q3  VSS 5.3f
cw_d4    D_Q4  VSS 12.8f
cw_d5    D_Q5  VSS 5.3f
cw_d6    D_Q6  VSS 12.8f
cw_d7    D_Q7  VSS 5.3f
cw_d8    D_Q8  VSS 12.8f
cw_d9    D_Q9  VSS 5.3f
cw_d10   D_Q10 VSS 12.8f
cw_d11   D_Q11 VSS 5.3f
cw_d12   D_Q12 VSS 12.8f
cw_d13   D_Q13 VSS 5.3f
cw_d14   D_Q14 VSS 12.8f
cw_d15   D_Q15 VSS 5.3f

.ends antler_buffer
