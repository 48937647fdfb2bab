* load steps 0, 20, 0 and 20 mA, 1 us edges
.include ../top/ldo.spice
.param vref=1.2
Vsup sup 0 {vdd}
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p
Vload vout load_node 0
* The second rise comes 12 us after the release and shows whether a step that follows a release
* starts from a clean state.
Iload load_node 0 pwl(0 0 5u 0 6u 20m 25u 20m 26u 0 38u 0 39u 20m)
* KLU instead of Sparse 1.3: 88 s instead of 142 s on the extracted core at typ, same figures.
.options klu
.tran 2n 50u

.control
save vout i(vload) xdut.gate @n.xdut.xpass.xmp.nsg13_hv_pmos[ids]
save @n.xdut.xassist.xma4.nsg13_hv_nmos[ids] @n.xdut.xassist.xma6.nsg13_hv_nmos[ids]
run
wrdata step.txt v(vout) i(vload)
meas tran vout_10us_after_release find v(vout) at=36u

* FIRST 20 NS OF THE RISING EDGE
* Pass current 20 ns into the edge against the load's 0.4 mA then. Mf lies in the drawn core, whose
* extracted devices carry no names, so its current is not read here.
let pass = abs(@n.xdut.xpass.xmp.nsg13_hv_pmos[ids])
meas tran pass_before avg pass from=4u to=5u
meas tran pass_20ns find pass at=5.02u
meas tran gate_drop_20ns find v(xdut.gate) at=5.02u
meas tran gate_before avg v(xdut.gate) from=4u to=5u
let value = 1e6*(pass_20ns - pass_before)
echo "pass_rise_20ns_ua = $&value"
let value = 1000*(gate_before - gate_drop_20ns)
echo "gate_drop_20ns_mv = $&value"


* QUICK LOOK
* The post script measures the rows from step.txt. These are the same extremes without the edge search.
meas tran vpre_up avg v(vout) from=4u to=5u
meas tran vpre_dn avg v(vout) from=24u to=25u
meas tran vmin_up min v(vout) from=5u to=25u
meas tran vmax_dn max v(vout) from=25u to=45u
meas tran vmin_release min v(vout) from=26u to=38u
let deck_undershoot_mv = 1000*(vpre_up - vmin_up)
let deck_overshoot_mv = 1000*(vmax_dn - vpre_dn)
let deck_release_undershoot_mv = 1000*(vpre_dn - vmin_release)
echo "deck_undershoot_mv = $&deck_undershoot_mv"
echo "deck_overshoot_mv = $&deck_overshoot_mv"
echo "deck_release_undershoot_mv = $&deck_release_undershoot_mv"

* ASSIST AFTER THE RELEASE
let assist = abs(@n.xdut.xassist.xma4.nsg13_hv_nmos[ids]) + abs(@n.xdut.xassist.xma6.nsg13_hv_nmos[ids])
meas tran assist_peak max assist from=25u to=38u
meas tran assist_end avg assist from=37u to=38u
let value = 1e6 * assist_peak
echo "assist_peak_ua = $&value"
let value = 1e6 * assist_end
echo "assist_before_rise_ua = $&value"
.endc
