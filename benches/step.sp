* load step 0 to 20 mA and back, 1 us edges
.include ../top/ldo.spice
.param vref=1.2
Vsup sup 0 {vdd}
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k
Xdut vin 0 vref vout vout ldo
Cl vout 0 100p
Iload vout 0 pwl(0 0 5u 0 6u 20m 25u 20m 26u 0)
.tran 2n 45u
.meas tran vpre_up avg v(vout) from=4u to=5u
.meas tran vpre_dn avg v(vout) from=24u to=25u
.meas tran vmin_up min v(vout) from=5u to=25u
.meas tran vmax_dn max v(vout) from=25u to=45u
.meas tran vmax_up max v(vout) from=5u to=25u
.meas tran vmin_dn min v(vout) from=25u to=45u
.meas tran undershoot_mv param='1000*max(vpre_up-vmin_up, vpre_dn-vmin_dn)'
.meas tran overshoot_mv param='1000*max(vmax_dn-vpre_dn, vmax_up-vpre_up)'
.meas tran vout_10us_after_release find v(vout) at=36u
.control
save v(vout) v(xdut.gate)
run
.endc
