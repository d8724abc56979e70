* ------------------------------------------------------------------------------------------------
* write_margin.sp  write margin by word-line level search
* ------------------------------------------------------------------------------------------------

* first value written, search halvings and the time step scale
.param data             = 0
.param unselected_mixed = 0
.param halvings         = 4
.param step_scale       = 1
.csparam data_first      = {data}
.csparam search_halvings = {halvings}
.csparam step_factor     = {step_scale}

.include benches/inc/write_column.sp
.include benches/inc/word_lines_level.sp

.save v(xarr.xrow0.q) v(xarr.xrow0.qb) v(vdda)

* Each trial writes data into row 0 and then its inverse, both with row 0 at VDD + wl_rise, and
* passes when the first write has taken by the end of its slot and the second by the end of the
* run. The margin is the largest drop below VDD at which both still write, so one search finds
* the worse of the two writes. Up to 0.2 V above VDD is searched, so a cell that needs more
* prints -200 mV. Four halvings of the 1.2 V range leave a 75 mV interval and six an 18.75 mV
* one, and the figure is its middle. The step is 100 ps. On 120 searches at fs_hot and
* fs_cold_mim_low, 6 landed one interval lower than at 50 ps and none higher, and every worst
* of 20 was the same. Before the divider capacitor the short kick needed 50 ps.

.control
* KLU took 4.4 against 6.3 CPU-seconds on a sample at fs_hot, with the same margin
option klu
set bisect_source = vwl_rise
set bisect_lo = -1.0
set bisect_hi = 0.2
set bisect_steps = "$&search_halvings"
let bisect_step_v = 100e-12 * step_factor
set bisect_tran = "$&bisect_step_v 39n"
set bisect_tstop = 39e-9
if data_first = 0
  set bisect_node = xarr.xrow0.q
  set bisect_also_node = xarr.xrow0.qb
else
  set bisect_node = xarr.xrow0.qb
  set bisect_also_node = xarr.xrow0.q
end
set bisect_also_at = 19e-9
set bisect_also_high = 1
set bisect_supply = vdda
set bisect_fraction = 0.5
set bisect_figure = write_margin_mv
set bisect_gain = -1000
set bisect_ref = 0
set bisect_bound
.endc
.include benches/inc/bisect.sp
