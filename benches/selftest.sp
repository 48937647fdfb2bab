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
* At typ, with the clock at 40 us, the run took 55,000 time points instead of 224,000, with the
* same count and deviations.
.options klu chgtol=1e-12

* STEP PACING
* fast_cold stopped with 'timestep too small' 1.14 us after load_en falls, where the test load's
* quiet detector switches: the steps had grown to 9 ns between clock edges, and quiet rose 0.25 V
* in the last of them. This source, tied to nothing else, puts a breakpoint every 1 ns for the 3 us
* after load_en falls (1.5252 ms, set by the sequencer's counts). The second does the same from
* 1.542 ms to the end, where done rises: there fast_cold stepped back by 21 ps after the sequencer
* had run to the later time, which the cosimulation cannot undo.
Vpace pace 0 pulse(0 1 1.5252m 1n 1n 1n 4n 750)
Rpace pace 0 1k
Vpace_end pace_end 0 pulse(0 1 1.542m 1n 1n 1n 4n 150)
Rpace_end pace_end 0 1k

.param vref=1.2 period=100n
* START-UP
* A part at sort has been powered for about 1.5 ms when the tester starts it, and the load schedule
* needs most of that: rx (its 20 pF in ldo_gain) charges from the replica's tens of nA and comes
* within 0.1 mV of its idle level 175 to 850 us after the 2 us VIN ramp over the corners (slow_cold
* the slowest). So the clock starts at 1.5 ms; reset is released and start pulsed after it, and the
* bench prints the drift over the 50 us before test_en. The operating point at full VIN does not
* converge, and ngspice's transient operating point (optran) stopped with 'timestep too small' at
* typ at steps of 50 ns and more, so the idle is a transient: the control block lifts the maximum
* step from 20 us, when the output has come up at every corner, to 5 us before the clock, and keeps
* 10 ns elsewhere: with 50 ns (and KLU) slow_cold stopped with 'timestep too small' in the VIN ramp
* and on the third clock edge.
.param t_clock=1.5m t_reset=1.501m t_start=1.50112m
.include tester.inc

* done rises 41.1 us after test_en; the run ends 0.25 us later. The maximum step is the print
* step, 10 ns, wherever the control block does not lift it.
.tran 10n 1.5425m

.control
save vout clk sdo done xdut.load_en xdut.test_en
* rx, pr, cx and kx of the extracted core
save xdut.xldo.xcore.xgain_rx xdut.xldo.xcore.pr xdut.xldo.xcore.xdis_cx xdut.xldo.xcore.xdis_kx

* IDLE
* nostepsizelimit lifts the maximum step to a fiftieth of the run (31 us) from 20 us to 1.495 ms
* (t_clock - 5 us). A resumed transient takes its maximum step again: 10 ns once the variable is
* unset. Each stop is deleted before the resume that passes it.
stop when time > 20u
run
set nostepsizelimit
delete all
stop when time > 1.495m
resume
unset nostepsizelimit
delete all
resume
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
let drift_at = t_test - 50u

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

* SETTLING
* Change of the output and of the schedule nodes over the 50 us before test_en: the 1 us average
* before test_en against the value 50 us earlier, where the idle's steps are tens of us long. Then
* the largest time step from 1 us before test_en to the end (10 ns unless the lifted one stayed).
meas tran vout_settle_early find v(vout) at=$&drift_at
meas tran rx_early find v(xdut.xldo.xcore.xgain_rx) at=$&drift_at
meas tran rx_idle avg v(xdut.xldo.xcore.xgain_rx) from=$&before_test to=$&t_test
meas tran pr_early find v(xdut.xldo.xcore.pr) at=$&drift_at
meas tran pr_idle avg v(xdut.xldo.xcore.pr) from=$&before_test to=$&t_test
meas tran cx_early find v(xdut.xldo.xcore.xdis_cx) at=$&drift_at
meas tran cx_idle avg v(xdut.xldo.xcore.xdis_cx) from=$&before_test to=$&t_test
meas tran kx_early find v(xdut.xldo.xcore.xdis_kx) at=$&drift_at
meas tran kx_idle avg v(xdut.xldo.xcore.xdis_kx) from=$&before_test to=$&t_test
let settle_vout_drift_mv = 1000*(vout_idle - vout_settle_early)
let settle_rx_drift_mv = 1000*(rx_idle - rx_early)
let settle_pr_drift_mv = 1000*(pr_idle - pr_early)
let settle_cx_drift_mv = 1000*(cx_idle - cx_early)
let settle_kx_drift_mv = 1000*(kx_idle - kx_early)
let points = length(time)
let steps = time[1,points-1] - time[0,points-2]
let clocked = time[1,points-1] gt before_test
let clocked_max_step_ns = 1e9*vecmax(steps*clocked)
echo "settle_vout_drift_mv = $&settle_vout_drift_mv"
echo "settle_rx_drift_mv = $&settle_rx_drift_mv"
echo "settle_pr_drift_mv = $&settle_pr_drift_mv"
echo "settle_cx_drift_mv = $&settle_cx_drift_mv"
echo "settle_kx_drift_mv = $&settle_kx_drift_mv"
echo "clocked_max_step_ns = $&clocked_max_step_ns"
.endc
