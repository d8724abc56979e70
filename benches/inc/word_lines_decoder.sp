* ------------------------------------------------------------------------------------------------
* word_lines_decoder.sp  row decoder driving the column's word lines
* ------------------------------------------------------------------------------------------------

* Row 0 rises at E0.5 and falls at E2 in each slot. Every word line carries the other 15 cells of its row
* (1.84 fF each for the extracted cell, by the same charge method) and the
* dummy column's 0.95 fF.
va_src a_src 0 0
xa0_buf a_src 0 0 vbench vbench a0 sky130_fd_sc_hd__buf_2
xa1_buf a_src 0 0 vbench vbench a1 sky130_fd_sc_hd__buf_2
xa2_buf a_src 0 0 vbench vbench a2 sky130_fd_sc_hd__buf_2
xa3_buf a_src 0 0 vbench vbench a3 sky130_fd_sc_hd__buf_2

vwle_src wle_src 0 pwl(0 0 {tstart+2.5e-9} 0 {tstart+2.5e-9+tedge} {vdd} {tstart+10e-9} {vdd} {tstart+10e-9+tedge} 0
+ {tslot+tstart+2.5e-9} 0 {tslot+tstart+2.5e-9+tedge} {vdd} {tslot+tstart+10e-9} {vdd} {tslot+tstart+10e-9+tedge} 0)
xwle_buf wle_src 0 0 vbench vbench wle_a sky130_fd_sc_hd__buf_2
xwle_drv wle_a   0 0 vbench vbench wle sky130_fd_sc_hd__buf_4

xdec a0 a1 a2 a3 wle pre_n wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

cwl0  wl0 0 28.6f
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

