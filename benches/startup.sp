* start-up on a supply ramp from 0 V, 10 us and 1 ms
.include ../top/ldo.spice
.include ../cells/bist_ladder.spice
.param ramp=10u

* SUPPLY AND REFERENCE
Vsup sup 0 pwl(0 0 {ramp} {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR, NO LOAD
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p

* WINDOW LADDER
* The ladder hangs on the vref pin in the product. Here it has a copy of the reference pin that
* ramps with VIN, so the regulator's own rows see the steady reference and the taps show how long
* they take to settle after the tester powers the reference up.
Vrl refl 0 pwl(0 0 {ramp} {vref})
Rrl refl vrefl 10k
Xladder vrefl 0 lo hi bist_ladder

* BIAS PROBE
* The bias block lies in the drawn core, whose extracted devices carry no names, so a copy of its
* unit NMOS reads Iu from nb. Its drain is held at 1 V, near the diode's own V_DS (nb is about 0.83 V
* at typ), and it loads nb with a gate only.
Vprobe probe 0 1
Xprobe probe nb 0 0 sg13_hv_nmos w=4u l=2u ad=1.6p as=1.6p pd=8.8u ps=8.8u

* KLU: on the extracted core it factorises several times faster than Sparse 1.3; the startup runs
* took 119 to 122 s instead of 201 to 372 s at slow_cold, fast_cold and slow_hot, with the same figures.
.options klu
.control
* settle_us counts from the start of the ramp, and equals the run's length when the output never settles within 2%.
* taps_settle_us counts from the end of the ramp until both taps stay within 0.5 mV of their
* final values (0.67 mV at the output, a twentieth of the window's edge limit).
save v(vout) i(vprobe) v(lo) v(hi)

* FAST RAMP
tran 50n 1.5m 0 50n
meas tran settled avg v(vout) from=390u to=400u
meas tran branch avg i(vprobe) from=390u to=400u
meas tran lo_end find v(lo) at=1.5m
meas tran hi_end find v(hi) at=1.5m
let off_tap = (abs(v(lo) - lo_end) gt 0.5m) + (abs(v(hi) - hi_end) gt 0.5m)
let last_tap = vecmax((off_tap gt 0) * time)
let value = 1e6 * last_tap - 10
echo "taps_settle_us = $&value"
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
save v(vout) i(vprobe)
* With 1.2 us steps slow_cold stopped with "timestep too small" at 570 us, VIN near 0.94 V.
tran 0.5u 1.2m 0 0.5u
meas tran settled avg v(vout) from=1.15m to=1.2m
meas tran branch avg i(vprobe) from=1.15m to=1.2m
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
