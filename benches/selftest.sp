Whole self-test at one corner, sequencer in the loop
.include ../top/ldo_bist.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.model bist_sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/bist_sequencer.vvp"] delay=100p)

.param vref=1.2 period=100n
* The output settles from its start-up overshoot about 10 us after the ramp, before reset is released.
.param t_clock=10u t_reset=11.5u t_start=11.92u
.include tester.inc

.tran 10n 53.8u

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
meas tran vout_idle avg v(vout) from=10u to=$&before_test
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
