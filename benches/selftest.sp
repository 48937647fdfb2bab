Whole self-test at one corner, sequencer in the loop
.include ../top/ldo_bist.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.model bist_sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/bist_sequencer.vvp"] delay=100p)

* SOLVER
* KLU instead of ngspice's default Sparse 1.3. The operating point is the unpowered circuit, where
* at -40 C Sparse picks a pivot order with four times the fill-in (13,800 entries against 3,100)
* and keeps it for the whole run, so the factorisation took nine times as long at the cold
* corners. Both are direct solvers.
* chgtol 1 pC instead of 10 fC. The truncation error of a node's charge is held to reltol times
* the larger of that charge and chgtol, so only nodes under 1 pC (the logic, latches and level
* shifters) get the looser floor; the 100 pF output and the regulator's larger capacitors keep reltol.
* At typ the run took 55,000 time points instead of 224,000, with the same count and deviations.
.options klu chgtol=1e-12

.param vref=1.2 period=100n
* START-UP
* After the 2 us VIN ramp the output settles with a time constant of 2.5 to 6 us over the corners;
* at 40 us it is within 0.5 mV of its final value at slow_cold, the slowest. The clock starts at
* 40 us, reset is released and start pulsed after it, so the output just before test_en is the
* settled idle output. The maximum step stays 10 ns: with 50 ns (and KLU) the slow_cold run
* stopped with 'timestep too small' on the third clock edge.
.param t_clock=40u t_reset=41u t_start=41.12u
.include tester.inc

* done rises 41.1 us after test_en; the run ends 0.25 us later.
.tran 10n 82.5u

.control
save vout clk sdo done xdut.load_en xdut.test_en
run
wrdata selftest.txt v(clk) v(sdo) v(done)

* TEST-MODE TIMING
meas tran t_test when v(xdut.test_en)=0.6 rise=1
meas tran t_on when v(xdut.load_en)=0.6 rise=1
meas tran t_off when v(xdut.load_en)=0.6 fall=1
let before_test = t_test - 1u
let settling_from = t_test - 6u
let settling_to = t_test - 5u
let before_on = t_on - 1u
let before_off = t_off - 1u
let window_end = t_off + 16u

* DEVIATION AND DC ERROR
* testmode_shift compares the output over 1 us before test_en (clock running, divider off) with
* the same before load_en (80 cycles of test mode, divider on): the divider's own effect.
meas tran vout_idle avg v(vout) from=$&before_test to=$&t_test
* idle_drift shows that the start-up has settled: the same output 5 us earlier, before the clock.
meas tran vout_idle_early avg v(vout) from=$&settling_from to=$&settling_to
meas tran vout_before_on avg v(vout) from=$&before_on to=$&t_on
meas tran vout_min_on min v(vout) from=$&t_on to=$&t_off
meas tran vout_before_off avg v(vout) from=$&before_off to=$&t_off
meas tran vout_max_off max v(vout) from=$&t_off to=$&window_end
let undershoot_mv = 1000*(vout_before_on - vout_min_on)
let overshoot_mv = 1000*(vout_max_off - vout_before_off)
let dc_error_mv = 1000*(vout_before_on - 1.2)
let testmode_shift_mv = 1000*(vout_before_on - vout_idle)
let idle_drift_mv = 1000*(vout_idle - vout_idle_early)
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "dc_error_mv = $&dc_error_mv"
echo "testmode_shift_mv = $&testmode_shift_mv"
echo "idle_drift_mv = $&idle_drift_mv"
.endc
