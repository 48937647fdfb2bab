* start-up on a supply ramp from 0 V, 10 us and 1 ms
.include ../top/ldo.spice
.param ramp=10u

* SUPPLY AND REFERENCE
Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR, NO LOAD
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p

.control
* The beta-multiplier branch current is read from the kit resistor's own instance (r3_cmc reports it as ibody).
* settle_us counts from the start of the ramp, and equals the run's length when the output never settles within 2%.
save v(vout) @n.xdut.xbias.xrs.nr1[ibody]

* FAST RAMP
tran 200n 200u 0 200n
meas tran settled avg v(vout) from=190u to=200u
meas tran branch avg @n.xdut.xbias.xrs.nr1[ibody] from=190u to=200u
meas tran peak max v(vout)
let outside = abs(v(vout) - 1.2) gt 0.024
let last = vecmax(outside * time)
echo "ramp_us = 10"
let value = 100 * (settled - 1.2) / 1.2
echo "vout_error_pct = $&value"
let value = 1e6 * abs(branch)
echo "bias_ua = $&value"
echo "vout_peak_v = $&peak"
let value = 1e6 * last
echo "settle_us = $&value"

* SLOW RAMP
* The save list does not survive a reset.
alterparam ramp=1m
reset
save v(vout) @n.xdut.xbias.xrs.nr1[ibody]
tran 1.2u 1.2m 0 1.2u
meas tran settled avg v(vout) from=1.15m to=1.2m
meas tran branch avg @n.xdut.xbias.xrs.nr1[ibody] from=1.15m to=1.2m
meas tran peak max v(vout)
let outside = abs(v(vout) - 1.2) gt 0.024
let last = vecmax(outside * time)
echo "ramp_us = 1000"
let value = 100 * (settled - 1.2) / 1.2
echo "vout_error_pct = $&value"
let value = 1e6 * abs(branch)
echo "bias_ua = $&value"
echo "vout_peak_v = $&peak"
let value = 1e6 * last
echo "settle_us = $&value"
.endc
