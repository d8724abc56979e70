* ------------------------------------------------------------------------------------------------
* sense.sp  sense enable to DOUT against the bitline differential
* ------------------------------------------------------------------------------------------------

.include netlists/array.sp

.param large  = 1
.param polar  = 1
.param tedge  = 100e-12
.param dv     = {large > 0 ? 0.9 * vdd : 0.25 * vdd}

vvdd   vdd    0 {vdd}
vvdda  vdda   0 {vdd}
vbench vbench 0 {vdd}

* ------------------------------------------------------------------------------------------------
* Column with its 16 cells, every word line low
* ------------------------------------------------------------------------------------------------
xcol bl blb pre_n wde boost sae d dout vdd 0 column
xarr bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdda 0 bitcol

* ------------------------------------------------------------------------------------------------
* Bitlines: held through switches, first at the opposite 100 mV so that DOUT starts at the other
* rail, then at the trial differential, and released just ahead of the second sense enable, so
* that they float as a read leaves them. The small differential is a quarter of VDD, because
* 100 mV on floating bitlines lost the decision to kickback at ss_cold.
* ------------------------------------------------------------------------------------------------
vbl_src  bl_src  0 pwl(0 {vdd-(polar<0 ? 0 : 0.1)} 4n {vdd-(polar<0 ? 0 : 0.1)} {4n+tedge} {vdd-(polar>0 ? 0 : dv)})
vblb_src blb_src 0 pwl(0 {vdd-(polar>0 ? 0 : 0.1)} 4n {vdd-(polar>0 ? 0 : 0.1)} {4n+tedge} {vdd-(polar<0 ? 0 : dv)})
vhold hold 0 pwl(0 1 5.3n 1 5.4n 0)
sbl  bl_src  bl  hold 0 hold_switch
sblb blb_src blb hold 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=200 roff=1e12)

* ------------------------------------------------------------------------------------------------
* Controller outputs: bench edge, buf_2, then an output cell with the other 15 columns. SAE leaves
* the routed controller through a buf_16.
* ------------------------------------------------------------------------------------------------
vpre_src pre_src 0 pwl(0 0 0.5n 0 {0.5n+tedge} {vdd})
xpre_buf pre_src 0 0 vbench vbench pre_a sky130_fd_sc_hd__buf_2
xpre_drv pre_a   0 0 vbench vbench pre_n sky130_fd_sc_hd__buf_8
cpre pre_n 0 121f

vsae_src sae_src 0 pwl(0 0 1n 0 {1n+tedge} {vdd} 3.5n {vdd} {3.5n+tedge} 0 5.5n 0 {5.5n+tedge} {vdd} 10n {vdd} {10n+tedge} 0)
xsae_buf sae_src 0 0 vbench vbench sae_a sky130_fd_sc_hd__buf_2
xsae_drv sae_a   0 0 vbench vbench sae sky130_fd_sc_hd__buf_16
csae sae 0 401f

vidle_src idle_src 0 0
xwde_buf idle_src 0 0 vbench vbench wde_a sky130_fd_sc_hd__buf_2
xwde_drv wde_a    0 0 vbench vbench wde sky130_fd_sc_hd__buf_8
cwde wde 0 74f
xbst_buf idle_src 0 0 vbench vbench bst_a sky130_fd_sc_hd__buf_2
xbst_drv bst_a    0 0 vbench vbench boost sky130_fd_sc_hd__buf_8
cbst boost 0 117f
xd_buf   idle_src 0 0 vbench vbench d sky130_fd_sc_hd__buf_2

* DOUT: a capture flop's D pin and 10 fF of wire, as in the macro benches
cdout dout 0 11.7f

.save v(vdd) v(sae) v(dout)

* ------------------------------------------------------------------------------------------------
* Delay from SAE at 50% to DOUT within 10% of its rail, each way, at 0.9 and 0.25 of VDD
* ------------------------------------------------------------------------------------------------
.control
set num_threads=1
option klu
let sentinel = -1e30

* rise, large
alterparam large = 1
alterparam polar = 1
reset
tran 10p 10.5n
let supply = v(vdd)[0]
let half = supply / 2
let level = 0.9 * supply
let t_sae = sentinel
let t_out = sentinel
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_out when v(dout)=$&level rise=1 td=5.5n
if (t_sae = sentinel) + (t_out = sentinel) gt 0
  echo "sense: a measure failed"
  quit 1
end
let delay = (t_out - t_sae) * 1e9
set rise_large = "$&delay"
destroy all

* fall, large
alterparam large = 1
alterparam polar = -1
reset
tran 10p 10.5n
let supply = v(vdd)[0]
let half = supply / 2
let level = 0.1 * supply
let t_sae = sentinel
let t_out = sentinel
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_out when v(dout)=$&level fall=1 td=5.5n
if (t_sae = sentinel) + (t_out = sentinel) gt 0
  echo "sense: a measure failed"
  quit 1
end
let delay = (t_out - t_sae) * 1e9
set fall_large = "$&delay"
destroy all

* rise, small
alterparam large = 0
alterparam polar = 1
reset
tran 10p 10.5n
let supply = v(vdd)[0]
let half = supply / 2
let level = 0.9 * supply
let t_sae = sentinel
let t_out = sentinel
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_out when v(dout)=$&level rise=1 td=5.5n
if (t_sae = sentinel) + (t_out = sentinel) gt 0
  echo "sense: a measure failed"
  quit 1
end
let delay = (t_out - t_sae) * 1e9
set rise_small = "$&delay"
destroy all

* fall, small
alterparam large = 0
alterparam polar = -1
reset
tran 10p 10.5n
let supply = v(vdd)[0]
let half = supply / 2
let level = 0.1 * supply
let t_sae = sentinel
let t_out = sentinel
meas tran t_sae when v(sae)=$&half rise=2
meas tran t_out when v(dout)=$&level fall=1 td=5.5n
if (t_sae = sentinel) + (t_out = sentinel) gt 0
  echo "sense: a measure failed"
  quit 1
end
let delay = (t_out - t_sae) * 1e9
set fall_small = "$&delay"
destroy all

echo "block_sa_rise_large_ns = $rise_large"
echo "block_sa_fall_large_ns = $fall_large"
echo "block_sa_rise_small_ns = $rise_small"
echo "block_sa_fall_small_ns = $fall_small"
quit 0
.endc
