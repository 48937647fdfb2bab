* core start-up on a supply ramp from 0 V, the drawn core with the regulator's own loads
.include ../cells/ldo_pass.spice
.include ../cells/ldo_assist.spice
.param ramp=10u

* SUPPLY AND REFERENCE
Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* CORE, PASS DEVICE AND ASSIST AS IN THE REGULATOR, NO LOAD
Xcore vin 0 vref vout gate vout nb pb excess ldo_core
Xpass vin 0 gate vout ldo_pass
Xassist vin 0 nb pb excess vout ldo_assist
Cl vout 0 100p

* BIAS PROBE
* A copy of the bias block's unit NMOS reads Iu from nb. Its drain is held at 1 V by an ideal source,
* near the diode's own V_DS (nb is 0.83 V at typ), so the copy carries the diode's current and
* loads nb with a gate only.
Vprobe probe 0 1
Xprobe probe nb 0 0 sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u

.control
save v(vout) v(nb) i(vprobe)

* FAST RAMP
* With 50 ns steps fast_cold stopped with "timestep too small" at 5.3 us, VIN near 1.9 V.
tran 20n 200u 0 20n
meas tran branch avg i(vprobe) from=190u to=200u
meas tran settled avg v(vout) from=190u to=200u
meas tran nb_level avg v(nb) from=190u to=200u
echo "ramp_us = 10"
let value = 1e6 * abs(branch)
echo "bias_ua = $&value"
echo "vout_v = $&settled"
echo "nb_v = $&nb_level"

* SLOW RAMP
* The save list does not survive a reset.
alterparam ramp=1m
reset
save v(vout) v(nb) i(vprobe)
tran 0.5u 1.2m 0 0.5u
meas tran branch avg i(vprobe) from=1.15m to=1.2m
meas tran settled avg v(vout) from=1.15m to=1.2m
echo "ramp_us = 1000"
let value = 1e6 * abs(branch)
echo "bias_ua = $&value"
echo "vout_v = $&settled"
.endc
