* power: macro supply power, writes and reads alternating at 50 MHz

.include benches/inc/macro_rig.inc
.include benches/inc/initial_state.inc
.include benches/inc/stim_alternate.inc

.save i(vvdd) i(vvdda) v(vdd)

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
* KLU is about a third faster on the whole macro, and device bypass cut the CPU time at ss_cold by
* a further 28% with read access within 0.3% and the NBL depth within 3 mV. The run starts from
* initial_state.inc with uic, because the operating point needed two minutes of gmin stepping at
* sf_cold.
option klu
option bypass=1
let tran_step = 250e-12 * step_factor
tran $&tran_step 250n uic

* whole accesses 4 to 11, from E0 to E0 at the clock source
meas tran periphery_a avg i(vvdd)  from=90n to=250n
meas tran array_a     avg i(vvdda) from=90n to=250n
let vdd_level = v(vdd)[0]
let macro_mw = -(periphery_a + array_a) * vdd_level * 1e3
let periphery_mw = -periphery_a * vdd_level * 1e3
let array_mw = -array_a * vdd_level * 1e3
echo "macro_mw = $&macro_mw"
echo "periphery_mw = $&periphery_mw"
echo "array_mw = $&array_mw"
.endc

.end
