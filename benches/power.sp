* power: macro supply power, writes and reads alternating at 50 MHz

.include benches/inc/macro_rig.inc
.include benches/inc/stim_alternate.inc

.save i(vvdd) i(vvdda) v(vdd)

.control
* KLU is about a third faster on the whole macro
option klu
tran 250p 490n

* whole accesses 4 to 23, from E0 to E0 at the clock source
meas tran periphery_a avg i(vvdd)  from=90n to=490n
meas tran array_a     avg i(vvdda) from=90n to=490n
let vdd_level = v(vdd)[0]
let macro_mw = -(periphery_a + array_a) * vdd_level * 1e3
let periphery_mw = -periphery_a * vdd_level * 1e3
let array_mw = -array_a * vdd_level * 1e3
echo "macro_mw = $&macro_mw"
echo "periphery_mw = $&periphery_mw"
echo "array_mw = $&array_mw"
.endc

.end
