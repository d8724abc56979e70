* leak: macro standby current with the clock stopped after a write

.include benches/inc/macro_rig.inc
.include benches/inc/initial_state.inc
.include benches/inc/stim_standby.inc

.save i(vvdd) i(vvdda)

* time step, scaled by step_scale for the convergence check
.param step_scale = 1
.csparam step_factor = {step_scale}

.control
* KLU is about a third faster on the whole macro. Device bypass is left off here, because with it
* the standby current depended on the time step (1.5425 uA at 250 ps, 1.392 uA at 62.5 ps). The run
* starts from initial_state.inc with uic, because the operating point needed two minutes of gmin
* stepping at sf_cold.
option klu
let tran_step = 250e-12 * step_factor
tran $&tran_step 230n uic

* the write ends at 30 ns; the last 100 ns are taken as settled
meas tran periphery_a avg i(vvdd)  from=130n to=230n
meas tran array_a     avg i(vvdda) from=130n to=230n
let standby_ua = -(periphery_a + array_a) * 1e6
let array_ua = -array_a * 1e6
let periphery_ua = -periphery_a * 1e6
echo "standby_ua = $&standby_ua"
echo "array_ua = $&array_ua"
echo "periphery_ua = $&periphery_ua"
.endc

.end
