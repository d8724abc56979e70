* array_loads_exact.spice  every line at its modelled load
.subckt array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS
Cs BLB15 WL0 2f
C0 BL0 VSS 8f
C1 BL1 VSS 9.4f
C2 BL2 VSS 9.4f
C3 BL3 VSS 7f
C4 BL3 xcol3_xrow0_q 1e-15
C5 BL4 VSS 8f
C6 BL5 VSS 8f
C7 BL6 VSS 8f
C8 BL7 VSS 8f
C9 BL8 VSS 8f
C10 BL9 VSS 8f
C11 BL10 VSS 8f
C12 BL11 VSS 8f
C13 BL12 VSS 8f
C14 BL13 VSS 8f
C15 BL14 VSS 8f
C16 BL15 VSS
+ 0.008p
C17 BLB0 VSS 11f
C18 BLB1 VSS 11f
C19 BLB2 VSS 9.6f
C20 BLB3 VSS 9.6f
C21 BLB4 VSS 9.6f
C22 BLB5 VSS 9.6f
C23 BLB6 VSS 9.6f
C24 BLB7 VSS 9.6f
C25 BLB8 VSS 9.6f
C26 BLB9 VSS 9.6f
C27 BLB10 VSS 9.6f
C28 BLB11 VSS 9.6f
C29 BLB12 VSS 9.6f
C30 BLB13 VSS 9.6f
C31 BLB14 VSS 9.6f
C32 BLB15 VSS 7.6f
C33 WL0 VSS 18f
C34 WL1 VSS 20f
C35 WL2 VSS 20f
C36 WL3 VSS 20f
C37 WL4 VSS 20f
C38 WL5 VSS 20f
C39 WL6 VSS 20f
C40 WL7 VSS 20f
C41 WL8 VSS 20f
C42 WL9 VSS 20f
C43 WL10 VSS 20f
C44 WL11 VSS 20f
C45 WL12 VSS 20f
C46 WL13 VSS 20f
C47 WL14 VSS 20f
C48 WL15 VSS 20f
C49 xcol0_xrow0_q xcol0_xrow0_qb 5f
.ends array

.subckt bitcell BL BLB WL VDDA VSS
Cw0 BL  BLB 0.1f
Cw1 BL  VSS 4e-16
Cw2 BLB VSS
+ 0.5f
Cw3 WL  VSS 1e-15
Cw4 WL  q   0.25f
Cw5 q   qb  3f
.ends bitcell
