* ------------------------------------------------------------------------------------------------
* array.sp  16 x 16 bitcell array
* ------------------------------------------------------------------------------------------------

* ------------------------------------------------------------------------------------------------
* Column of 16 cells on one bitline pair
* ------------------------------------------------------------------------------------------------
.subckt bitcol BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS
xrow0  BL BLB WL0  VDDA VSS bitcell
xrow1  BL BLB WL1  VDDA VSS bitcell
xrow2  BL BLB WL2  VDDA VSS bitcell
xrow3  BL BLB WL3  VDDA VSS bitcell
xrow4  BL BLB WL4  VDDA VSS bitcell
xrow5  BL BLB WL5  VDDA VSS bitcell
xrow6  BL BLB WL6  VDDA VSS bitcell
xrow7  BL BLB WL7  VDDA VSS bitcell
xrow8  BL BLB WL8  VDDA VSS bitcell
xrow9  BL BLB WL9  VDDA VSS bitcell
xrow10 BL BLB WL10 VDDA VSS bitcell
xrow11 BL BLB WL11 VDDA VSS bitcell
xrow12 BL BLB WL12 VDDA VSS bitcell
xrow13 BL BLB WL13 VDDA VSS bitcell
xrow14 BL BLB WL14 VDDA VSS bitcell
xrow15 BL BLB WL15 VDDA VSS bitcell

* Each extracted cell carries its own 2.65 um of bitline, so the 16 cells hold the whole 42.4 um
* column and no bitline load is left here.
.ends bitcol

* ------------------------------------------------------------------------------------------------
* Array of 16 columns
* ------------------------------------------------------------------------------------------------
.subckt array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS
xcol0  BL0  BLB0  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol1  BL1  BLB1  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol2  BL2  BLB2  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol3  BL3  BLB3  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol4  BL4  BLB4  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol5  BL5  BLB5  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol6  BL6  BLB6  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol7  BL7  BLB7  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol8  BL8  BLB8  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol9  BL9  BLB9  WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol
xcol15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS bitcol

* Each extracted cell carries its own 2.84 um of word line, so the 16 cells hold the whole 45.44 um
* row and no word-line load is left here.
.ends array
