* ------------------------------------------------------------------------------------------------
* word_lines_level.sp  word lines with row 0 at a set high level
* ------------------------------------------------------------------------------------------------

* The trial level wl_rise is the DC value of vwl_rise, so that a search can set it in place
vwl_rise wl_rise 0 dc 0
vwl_vdd  wl_vdd  0 {vdd}
ewl      vwl     wl_vdd wl_rise 0 1
vunder vunder 0 {-0.5 * vdd}

* Row 0 is driven by an inverter on its own supply at VDD + wl_rise. Its PMOS has almost no
* overdrive near 1 V at ss, -40 C, so its input buffer swings down to -VDD/2. The word line then
* reaches its level within about 0.5 ns of E0.5 at any level, and the search judges the level
* rather than the edge, in both slots. Every word line carries the other 15 cells of its row (1.84 fF each for
* the extracted cell, by the same charge method as the control lines) and the dummy column's
* 0.95 fF.
vwl_src wl_src 0 pwl(0 {vdd} {tstart+2.5e-9} {vdd} {tstart+2.5e-9+tedge} 0 {tstart+10e-9} 0 {tstart+10e-9+tedge} {vdd}
+ {tslot+tstart+2.5e-9} {vdd} {tslot+tstart+2.5e-9+tedge} 0 {tslot+tstart+10e-9} 0 {tslot+tstart+10e-9+tedge} {vdd})
xwl_buf wl_src vunder vunder vbench vbench wl0_n sky130_fd_sc_hd__buf_2
xwl_drv wl0_n  0 0 vwl vwl wl0 sky130_fd_sc_hd__inv_16
cwl0 wl0 0 28.6f

* unselected rows held low
xwl1  vdd 0 0 vdd vdd wl1  sky130_fd_sc_hd__inv_2
xwl2  vdd 0 0 vdd vdd wl2  sky130_fd_sc_hd__inv_2
xwl3  vdd 0 0 vdd vdd wl3  sky130_fd_sc_hd__inv_2
xwl4  vdd 0 0 vdd vdd wl4  sky130_fd_sc_hd__inv_2
xwl5  vdd 0 0 vdd vdd wl5  sky130_fd_sc_hd__inv_2
xwl6  vdd 0 0 vdd vdd wl6  sky130_fd_sc_hd__inv_2
xwl7  vdd 0 0 vdd vdd wl7  sky130_fd_sc_hd__inv_2
xwl8  vdd 0 0 vdd vdd wl8  sky130_fd_sc_hd__inv_2
xwl9  vdd 0 0 vdd vdd wl9  sky130_fd_sc_hd__inv_2
xwl10 vdd 0 0 vdd vdd wl10 sky130_fd_sc_hd__inv_2
xwl11 vdd 0 0 vdd vdd wl11 sky130_fd_sc_hd__inv_2
xwl12 vdd 0 0 vdd vdd wl12 sky130_fd_sc_hd__inv_2
xwl13 vdd 0 0 vdd vdd wl13 sky130_fd_sc_hd__inv_2
xwl14 vdd 0 0 vdd vdd wl14 sky130_fd_sc_hd__inv_2
xwl15 vdd 0 0 vdd vdd wl15 sky130_fd_sc_hd__inv_2
cwl1  wl1 0 28.6f
cwl2  wl2 0 28.6f
cwl3  wl3 0 28.6f
cwl4  wl4 0 28.6f
cwl5  wl5 0 28.6f
cwl6  wl6 0 28.6f
cwl7  wl7 0 28.6f
cwl8  wl8 0 28.6f
cwl9  wl9 0 28.6f
cwl10 wl10 0 28.6f
cwl11 wl11 0 28.6f
cwl12 wl12 0 28.6f
cwl13 wl13 0 28.6f
cwl14 wl14 0 28.6f
cwl15 wl15 0 28.6f
