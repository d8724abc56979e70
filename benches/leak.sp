* leak: macro standby current with the clock stopped after a write

.include benches/inc/macro_rig.inc
.include benches/inc/stim_standby.inc

.save i(vvdd) i(vvdda)

.control
* KLU is about a third faster on the whole macro
option klu
tran 250p 230n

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
