* ------------------------------------------------------------------------------------------------
* read_path.sp  read-path timing, kickback and cell disturb
* ------------------------------------------------------------------------------------------------

.include benches/inc/macro_rig.inc
.include benches/inc/initial_state.inc
.include benches/inc/stim_read_path.inc

* The measured read is the last slot of stim_read_path.inc: row 10, holding 0x5555, E0 at 70 ns at
* the clock source. Bit 0 holds 1, so its cell has Q high and QB low, and BLB0 is the bitline that
* falls. The read before it (row 5, 0xAAAA) leaves every DOUT at the opposite level.

.save v(clk) v(vdd) v(sae) v(xm.wl10) v(xm.bl0) v(xm.blb0)
.save v(xm.xarr.xcol0.xrow10.q) v(xm.xarr.xcol0.xrow10.qb)
.save v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
* KLU and device bypass as in the macro bench, and the same uic start from initial_state.inc
option klu
option bypass=1
let tran_step = 50e-12 * step_factor
tran $&tran_step 90n uic

let sentinel = -1e30
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]

* access edge at the rig's clock pin, the 70 ns edge
let t_edge = sentinel
meas tran t_edge when v(clk)=$&half rise=1 td=67.5n

* word line open, bitline, sense enable
let t_wl_up = sentinel
meas tran t_wl_up when v(xm.wl10)=$&half rise=1 td=67.5n
let t_wl_down = sentinel
meas tran t_wl_down when v(xm.wl10)=$&half fall=1 td=67.5n
let t_bitline = sentinel
meas tran t_bitline when v(xm.blb0)=$&half fall=1 td=67.5n
let t_sae = sentinel
meas tran t_sae when v(sae)=$&half rise=1 td=67.5n

let bad = (t_edge = sentinel) + (t_wl_up = sentinel) + (t_wl_down = sentinel) + (t_bitline = sentinel) + (t_sae = sentinel)

* slowest DOUT: even bits rise to 1, odd bits fall to 0
let t_dout = 0
foreach bit 0 2 4 6 8 10 12 14
  let t_bit = sentinel
  meas tran t_bit when v(dout$bit)=$&half rise=1 td=67.5n
  let bad = bad + (t_bit = sentinel)
  let t_dout = t_dout + (t_bit gt t_dout) * (t_bit - t_dout)
end
foreach bit 1 3 5 7 9 11 13 15
  let t_bit = sentinel
  meas tran t_bit when v(dout$bit)=$&half fall=1 td=67.5n
  let bad = bad + (t_bit = sentinel)
  let t_dout = t_dout + (t_bit gt t_dout) * (t_bit - t_dout)
end

* high bitline and accessed cell
let bl_high_min = sentinel
let q_min = sentinel
let qb_max = sentinel
if bad = 0
  meas tran bl_high_min min v(xm.bl0) from=$&t_wl_up to=$&t_wl_down
  meas tran q_min min v(xm.xarr.xcol0.xrow10.q) from=$&t_edge to=90n
  meas tran qb_max max v(xm.xarr.xcol0.xrow10.qb) from=$&t_edge to=90n
end
let bad = bad + (bl_high_min = sentinel) + (q_min = sentinel) + (qb_max = sentinel)

if bad gt 0
  echo "read_path: a measure failed, no figures"
  quit 1
end
let wl_ns = (t_wl_up - t_edge) * 1e9
let bitline_ns = (t_bitline - t_edge) * 1e9
let sae_ns = (t_sae - t_edge) * 1e9
let dout_ns = (t_dout - t_edge) * 1e9
let kickback_mv = (supply - bl_high_min) * 1e3
let cell_high_min_v = q_min
let cell_low_max_v = qb_max
echo "wl_ns = $&wl_ns"
echo "bitline_ns = $&bitline_ns"
echo "sae_ns = $&sae_ns"
echo "dout_ns = $&dout_ns"
echo "kickback_mv = $&kickback_mv"
echo "cell_high_min_v = $&cell_high_min_v"
echo "cell_low_max_v = $&cell_low_max_v"
.endc

.end
