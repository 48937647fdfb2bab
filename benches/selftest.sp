Whole self-test at one corner, sequencer in the loop
.include ../top/ldo_bist.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.model bist_sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/bist_sequencer.vvp"] delay=100p)

.param vref=1.2 period=100n

* SUPPLY AND REFERENCE
Vsup sup 0 {vdd}
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* TESTER CLOCK AND CONTROLS, 1.2 V DOMAIN
Vclk clk_source 0 pulse(0 1.2 {period/2 - 1n} 2n 2n {period/2 - 2n} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 500n 0 502n 1.2)
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 920n 0 922n 1.2 1120n 1.2 1122n 0)
Rstart start_source start 1k

* DEVICE UNDER TEST AND ITS LOAD DOMAIN
Xdut vin 0 vref vout vout clk rst_n start sdo done ldo_bist
Cl vout 0 100p
Csdo sdo 0 1p
Cdone done 0 1p

.tran 1n 43.6u

.control
save vout clk sdo done xdut.load_en xdut.test_en
run
wrdata selftest.txt v(clk) v(sdo) v(done)

* TEST-MODE TIMING
meas tran t_test when v(xdut.test_en)=0.6 rise=1
meas tran t_on when v(xdut.load_en)=0.6 rise=1
meas tran t_off when v(xdut.load_en)=0.6 fall=1
let before_test = t_test - 50n
let before_on = t_on - 1u
let before_off = t_off - 1u
let window_end = t_off + 16u

* DEVIATION AND DC ERROR
meas tran vout_idle avg v(vout) from=600n to=$&before_test
meas tran vout_before_on avg v(vout) from=$&before_on to=$&t_on
meas tran vout_min_on min v(vout) from=$&t_on to=$&t_off
meas tran vout_before_off avg v(vout) from=$&before_off to=$&t_off
meas tran vout_max_off max v(vout) from=$&t_off to=$&window_end
let undershoot_mv = 1000*(vout_before_on - vout_min_on)
let overshoot_mv = 1000*(vout_max_off - vout_before_off)
let dc_error_mv = 1000*(vout_before_on - 1.2)
let testmode_shift_mv = 1000*(vout_before_on - vout_idle)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "dc_error_mv = $&dc_error_mv"
echo "testmode_shift_mv = $&testmode_shift_mv"
.endc
