* dc output over load, from a supply ramp
.include ../top/ldo.spice

* SUPPLY AND REFERENCE
* VIN starts at 0 V, so the first operating point is trivial and no transient op can stand in for a failed one.
Vsup sup 0 pwl(0 0 5u {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* REGULATOR AND LOAD
Xdut vin 0 vref vout vout nb ldo
Cl vout 0 100p
* The no-load level waits 40 us for a start-up overshoot to bleed away.
Iload vout 0 pwl(0 0 45u 0 47u 1m 67u 1m 69u 5m 89u 5m 91u 10m 111u 10m 113u 20m 133u 20m)

* SOLVER AND STEP PACING
* KLU instead of Sparse 1.3: on the extracted core Sparse spent 9 of 22 s factorising, KLU 1.6 s,
* with the same figures. The supply ramp needs steps of 20 ns at most, or the cold and fast corners
* stop with "timestep too small" while VIN passes 1.3 to 1.5 V. This source, tied to nothing else,
* puts a breakpoint every 10 ns through the ramp only, so the flat parts of the load sweep run at
* the transient's own step limit. That limit is 150 ns: at 200 ns some mismatch samples stopped with
* "timestep too small" about 2 us into the 1 mA stretch, with every node settled.
.options klu
Vpace pace 0 pulse(0 1 0 10n 10n 10n 40n 150)
Rpace pace 0 1k

* PASS-DEVICE LEAKAGE
* A copy of the pass cell with its gate at VIN and its drain held at 1.2 V gives the off-state leakage that the bleed must sink.
Xleak sup 0 sup hold ldo_pass
Vhold hold 0 pwl(0 0 5u 1.2)

.control
* The extracted core names a block's inner net with an underscore (xea_dm for xea.dm).
save v(vout) v(vin) v(xdut.gate) v(xdut.xcore.ea) v(xdut.xcore.xea_dm)
save @n.xdut.xpass.xmp.nsg13_hv_pmos[ids] @n.xdut.xpass.xrb.nr1[ibody]
save @n.xdut.xassist.xma4.nsg13_hv_nmos[ids] @n.xdut.xassist.xma6.nsg13_hv_nmos[ids]
save @n.xleak.xmp.nsg13_hv_pmos[ids] @n.xleak.xrb.nr1[ibody]
tran 20n 133u 0 150n

* OUTPUT AT EACH LOAD
meas tran v0 avg v(vout) from=40u to=45u
meas tran v1 avg v(vout) from=64u to=67u
meas tran v5 avg v(vout) from=86u to=89u
meas tran v10 avg v(vout) from=108u to=111u
meas tran v20 avg v(vout) from=130u to=133u
meas tran pp0 pp v(vout) from=40u to=45u
meas tran pp1 pp v(vout) from=64u to=67u
meas tran pp5 pp v(vout) from=86u to=89u
meas tran pp10 pp v(vout) from=108u to=111u
meas tran pp20 pp v(vout) from=130u to=133u

* AMPLIFIER BALANCE
let balance = v(xdut.xcore.ea) - v(xdut.xcore.xea_dm)
meas tran balance0 avg balance from=40u to=45u
meas tran balance20 avg balance from=130u to=133u

* PASS DEVICE AT NO LOAD
let vsg = v(vin) - v(xdut.gate)
meas tran vsg0 avg vsg from=40u to=45u
meas tran vsg20 avg vsg from=130u to=133u
meas tran pass0 avg @n.xdut.xpass.xmp.nsg13_hv_pmos[ids] from=40u to=45u
meas tran bleed0 avg @n.xdut.xpass.xrb.nr1[ibody] from=40u to=45u
let assist = abs(@n.xdut.xassist.xma4.nsg13_hv_nmos[ids]) + abs(@n.xdut.xassist.xma6.nsg13_hv_nmos[ids])
meas tran assist0 avg assist from=40u to=45u
meas tran assist20 avg assist from=130u to=133u
meas tran leak avg @n.xleak.xmp.nsg13_hv_pmos[ids] from=40u to=45u
meas tran leakbleed avg @n.xleak.xrb.nr1[ibody] from=40u to=45u

* WORST ERROR
compose levels values $&v0 $&v1 $&v5 $&v10 $&v20
compose swings values $&pp0 $&pp1 $&pp5 $&pp10 $&pp20
let error = 100 * (levels - 1.2) / 1.2
let worst = error[0]
foreach index 1 2 3 4
  if abs(error[$index]) gt abs(worst)
    let worst = error[$index]
  end
end
let ripple = 1000 * vecmax(swings)

echo "vout_error_pct = $&worst"
echo "vout_noload_v = $&v0"
echo "vout_full_v = $&v20"
echo "vout_ripple_mv = $&ripple"
let value = 1000 * balance0
echo "ea_minus_diode_noload_mv = $&value"
let value = 1000 * balance20
echo "ea_minus_diode_full_mv = $&value"
echo "pass_vsg_noload_v = $&vsg0"
echo "pass_vsg_full_v = $&vsg20"
let value = 1e6 * abs(pass0)
echo "pass_noload_ua = $&value"
let value = 1e6 * abs(bleed0)
echo "bleed_noload_ua = $&value"
let value = 1e6 * assist0
echo "assist_noload_ua = $&value"
let value = 1e6 * assist20
echo "assist_full_ua = $&value"
let value = 1e6 * abs(leak)
echo "pass_off_leak_ua = $&value"
let value = abs(leak) / abs(leakbleed)
echo "leak_to_bleed = $&value"
.endc
