* ------------------------------------------------------------------------------------------------
* bitcell.sp  6T SRAM bitcell from two half cells
* ------------------------------------------------------------------------------------------------

* ------------------------------------------------------------------------------------------------
* Half cell
* ------------------------------------------------------------------------------------------------
.subckt bitcell_half Q QB BL WL VDDA VSS

* Every device is sized above minimum (L 0.18 um, W at least 0.5 um) to cut Vth mismatch. Drain
* and source areas and perimeters are those of layout/bitcell.py, as Magic reports them: a
* diffusion shared by two devices is split between them, and perimeters include the gate edge.

* pull-down, 1.8 times the access device for read SNM at hot fast corners
xpd Q  QB VSS  VSS  sky130_fd_pr__nfet_01v8 w=1.0  l=0.18 ad=0.167 as=0.16  pd=1.39 ps=1.32

* pull-up, weaker than the access device so that a write wins at cold fs without
* the assist (this kit's fs is the slow-nfet, fast-pfet process)
xpu Q  QB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5  l=0.18 ad=0.19  as=0.08  pd=1.76 ps=0.82

* access
xpg BL WL Q    VSS  sky130_fd_pr__nfet_01v8 w=0.55 l=0.18 ad=0.157 as=0.167 pd=1.67 ps=1.39

.ends bitcell_half

* ------------------------------------------------------------------------------------------------
* Bitcell
* ------------------------------------------------------------------------------------------------
.subckt bitcell BL BLB WL VDDA VSS
x1 q  qb BL  WL VDDA VSS bitcell_half
x2 qb q  BLB WL VDDA VSS bitcell_half
.ends bitcell
