* quiescent current from VIN at no load
.include ../top/ldo.spice

* SUPPLY AND REFERENCE
Vsup sup 0 pwl(0 0 5u {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR, NO LOAD
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p

.control
save i(vsup) v(vout) @n.xdut.xpass.xrb.nr1[ibody]
save @n.xdut.xassist.xma4.nsg13_hv_nmos[ids] @n.xdut.xassist.xma6.nsg13_hv_nmos[ids]
tran 50n 60u 0 50n

* SUPPLY CURRENT AFTER SETTLING
meas tran supply_early avg i(vsup) from=40u to=50u
meas tran supply_late avg i(vsup) from=50u to=60u
meas tran bleed avg @n.xdut.xpass.xrb.nr1[ibody] from=50u to=60u
meas tran vout_late avg v(vout) from=50u to=60u
let assist = abs(@n.xdut.xassist.xma4.nsg13_hv_nmos[ids]) + abs(@n.xdut.xassist.xma6.nsg13_hv_nmos[ids])
meas tran assist_late avg assist from=50u to=60u

let value = -1e6 * supply_late
echo "iq_ua = $&value"
let value = 1e6 * (supply_early - supply_late)
echo "iq_drift_ua = $&value"
let value = 1e6 * abs(bleed)
echo "bleed_ua = $&value"
echo "vout_v = $&vout_late"
let value = 1e6 * assist_late
echo "assist_ua = $&value"
.endc
