* load step 0 to 20 mA and back, 1 us edges
.include ../top/ldo.spice
.param vref=1.2
Vsup sup 0 {vdd}
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p
Vload vout load_node 0
Iload load_node 0 pwl(0 0 5u 0 6u 20m 25u 20m 26u 0)
.tran 2n 45u

.control
save vout i(vload)
run
wrdata step.txt v(vout) i(vload)
meas tran vout_10us_after_release find v(vout) at=36u

* QUICK LOOK
* The post script measures the rows from step.txt. These are the same extremes without the edge search.
meas tran vpre_up avg v(vout) from=4u to=5u
meas tran vpre_dn avg v(vout) from=24u to=25u
meas tran vmin_up min v(vout) from=5u to=25u
meas tran vmax_dn max v(vout) from=25u to=45u
let deck_undershoot_mv = 1000*(vpre_up - vmin_up)
let deck_overshoot_mv = 1000*(vmax_dn - vpre_dn)
echo "deck_undershoot_mv = $&deck_undershoot_mv"
echo "deck_overshoot_mv = $&deck_overshoot_mv"
.endc
