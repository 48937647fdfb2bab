* quiescent current of the whole macro, idle after reset, no load
.include ../top/ldo_bist.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.model bist_sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/bist_sequencer.vvp"] delay=100p)

* SUPPLY AND REFERENCE
Vsup sup 0 pwl(0 0 5u {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* TESTER, IDLE
* Reset is pulsed low once the output is up; clock and start stay low, so test_en and load_en are low.
Vclk clk_source 0 0
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 30u 0 30.002u 1.2 31u 1.2 31.002u 0 32u 0 32.002u 1.2)
Rrst rst_source rst_n 1k
Vstart start_source 0 0
Rstart start_source start 1k

* MACRO AND ITS LOAD DOMAIN
Xdut vin 0 vref vout vout clk rst_n start sdo done ldo_bist
Cl vout 0 100p
Csdo sdo 0 1p
Cdone done 0 1p

* SETTLING
* The schedule node rx charges its 20 pF from the replica's few tens of nA, so the supply current
* still rises 200 to 450 us after the ramp. The current is read from 1.2 ms on.
.options klu
.control
save i(vsup) v(vout) xdut.test_en xdut.load_en @n.xdut.xldo.xpass.xrb.nr1[ibody]
save @n.xdut.xldo.xassist.xma4.nsg13_hv_nmos[ids] @n.xdut.xldo.xassist.xma6.nsg13_hv_nmos[ids]
tran 0.1u 1.4m 0 1u

meas tran supply_early avg i(vsup) from=1.0m to=1.2m
meas tran supply_late avg i(vsup) from=1.2m to=1.4m
meas tran bleed avg @n.xdut.xldo.xpass.xrb.nr1[ibody] from=1.2m to=1.4m
meas tran vout_late avg v(vout) from=1.2m to=1.4m
meas tran test_en_max max v(xdut.test_en) from=40u to=1.4m
meas tran load_en_max max v(xdut.load_en) from=40u to=1.4m
let assist = abs(@n.xdut.xldo.xassist.xma4.nsg13_hv_nmos[ids]) + abs(@n.xdut.xldo.xassist.xma6.nsg13_hv_nmos[ids])
meas tran assist_late avg assist from=1.2m to=1.4m

let value = -1e6 * supply_late
echo "iq_ua = $&value"
let value = 1e6 * (supply_early - supply_late)
echo "iq_drift_ua = $&value"
let value = 1e6 * abs(bleed)
echo "bleed_ua = $&value"
echo "vout_v = $&vout_late"
let value = 1e6 * assist_late
echo "assist_ua = $&value"
echo "test_en_max_v = $&test_en_max"
echo "load_en_max_v = $&load_en_max"
.endc
