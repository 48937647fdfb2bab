* VIN step out of dropout at 20 mA
.include ../top/ldo.spice
.param vref=1.2

* SUPPLY AND REFERENCE
* VIN rises to 1.3 V, where the regulator is in dropout at 20 mA, then steps to the corner's supply (3.3 V at typ) in 1 us.
Vsup sup 0 pwl(0 0 5u 1.3 40u 1.3 41u {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR AND LOAD
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p
Iload vout 0 pwl(0 0 10u 0 15u 20m)

* KLU: 32 s instead of 56 s at typ and 95 s at fast_cold, with the same figures.
.options klu
.control
save v(vout) v(vin) v(xdut.gate)
tran 10n 80u 0 10n

* BEFORE, DURING AND AFTER THE STEP
meas tran vout_dropout avg v(vout) from=35u to=40u
meas tran vout_peak max v(vout) from=40u to=80u
meas tran vout_settled avg v(vout) from=70u to=80u
meas tran gate_dropout avg v(xdut.gate) from=35u to=40u
let value = 100*(vout_settled - 1.2)/1.2
echo "settled_error_pct = $&value"
echo "vout_peak_v = $&vout_peak"
echo "vout_dropout_v = $&vout_dropout"
echo "gate_dropout_v = $&gate_dropout"
.endc
