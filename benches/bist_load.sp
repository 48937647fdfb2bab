* self-test load current, edges and reference disturbance; the regulator under the test load as the
* self-test applies it against the same regulator under the specification's step
.include ../cells/bist_load.spice
.include ../cells/bist_divider.spice
.include ../top/ldo.spice

* TIMING
* Every event comes t0 = 1 ms after the start, the tester's wait at sort: the regulators' slow
* schedule nodes (rx in the gain stage, with its 20 pF) take up to about 850 us to settle from
* power-up, and the control block lets ngspice take long steps through that idle stretch.
.param t0=1m

* SUPPLIES AND REFERENCE
Vin vin_src 0 {vdd}
Rin vin_src vin 1
Cin vin 0 100p
Vref ref_src 0 {vref}
Rref ref_src vref 10k

* BIAS
* stands for the ldo_bias unit mirror: its 4u/2u NMOS diode at 5.5 uA, whose gate is nb
Ibias vin nb 5.5u
XMNb nb nb 0 0 sg13_hv_nmos w=4u l=2u ng=1 ad=1.6p as=1.6p pd=8.8u ps=8.8u

* OUTPUT HELD AT 1.2 V
Vhold out_src 0 1.2
Rout out_src vout 0.1

* TEST MODE AND ENABLE
* en rises 8 us after test, the sequencer's 80 settle cycles at 10 MHz.
Vtest test_src 0 PWL(0 0 {t0+1u} 0 {t0+1.005u} {vdd})
Rtest test_src test 1k
Ven en_src 0 PWL(0 0 {t0+9u} 0 {t0+9.005u} {vdd} {t0+15u} {vdd} {t0+15.005u} 0)
Ren en_src en 1k

XDUT vin 0 nb vref vout test en bist_load

* THE REGULATOR UNDER THE TEST LOAD
* As the self-test applies it: test mode with the divider on from t0 + 2 us, the load's enable 8 us
* later (the sequencer's 80 settle cycles), released after 16 us (160 cycles).
Vsup_t sup_t 0 {vdd}
Rsup_t sup_t vin_t 0.5
Vr_t ref_t 0 {vref}
Rref_t ref_t vref_t 10k
Xreg_t vin_t 0 vref_t vout_t vout_t nb_t ldo
Cl_t vout_t 0 100p
Vtest_t test_t_src 0 PWL(0 0 {t0+2u} 0 {t0+2.002u} {vdd})
Rtest_t test_t_src test_t 1k
Ven_t en_t_src 0 PWL(0 0 {t0+10u} 0 {t0+10.002u} {vdd} {t0+26u} {vdd} {t0+26.002u} 0)
Ren_t en_t_src en_t 1k
Xdiv_t 0 vout_t test_t div_t bist_divider
Vsense_t vout_t load_t 0
Xload_t vin_t 0 nb_t vref_t load_t test_t en_t bist_load

* THE SAME REGULATOR UNDER THE SPECIFICATION'S STEP
* Test mode off (no divider, no test load), the pass device on its bleed alone; 0 to 20 mA in 1 us
* at t0 + 10 us and back at t0 + 26 us.
Vsup_s sup_s 0 {vdd}
Rsup_s sup_s vin_s 0.5
Vr_s ref_s 0 {vref}
Rref_s ref_s vref_s 10k
Xreg_s vin_s 0 vref_s vout_s vout_s nb_s ldo
Cl_s vout_s 0 100p
Iload_s vout_s 0 pwl(0 0 {t0+10u} 0 {t0+11u} 20m {t0+26u} 20m {t0+27u} 0)

* KLU, as in the step bench. While test is low the test load's copies and their drain switches are
* both off, so the nodes between them float; rshunt gives every node 1e10 Ohm to ground (0.1 nA at
* 1 V), with which the operating point converges at most corners. Where it still falls back to
* ngspice's transient operating point, the regulators' schedule nodes start short of their levels
* (87.5 mV under the step at slow_cold against 73.9 mV from the DC state), and the idle stretch
* brings them there.
.options klu rshunt=1e10

.control
save vref i(Vhold) vout_t vout_s i(Vsense_t)
save @n.xreg_t.xpass.xmp.nsg13_hv_pmos[ids] @n.xreg_s.xpass.xmp.nsg13_hv_pmos[ids]
save xreg_t.xcore.xgain_rx xreg_s.xcore.xgain_rx
* IDLE
* nostepsizelimit lifts the maximum step to a fiftieth of the run from 1 us to t0 - 2 us; a resumed
* transient takes its maximum step again, 2 ns once the variable is unset.
* t0 as in the deck's .param, which the control block cannot read.
let t0 = 1m
let idle_end = t0 - 2u
stop when time > 1u
tran 2n 1.04m
set nostepsizelimit
delete all
stop when time > $&idle_end
resume
unset nostepsizelimit
delete all
resume
wrdata bist_load.txt v(vout_t) v(vout_s) i(Vsense_t)
let load_ma = -1000*i(Vhold)

* FINAL CURRENT
let m_from = t0 + 13.5u
let m_to = t0 + 14.9u
meas tran i_final_ma avg load_ma from=$&m_from to=$&m_to > /dev/null
let low_mark = 0.1*i_final_ma
let high_mark = 0.9*i_final_ma

* EDGES
let m_from = t0 + 8u
meas tran t_rise trig load_ma val=$&low_mark td=$&m_from rise=1 targ load_ma val=$&high_mark td=$&m_from rise=1 > /dev/null
meas tran t_fall trig load_ma val=$&high_mark td=$&m_from fall=1 targ load_ma val=$&low_mark td=$&m_from fall=1 > /dev/null
let t_rise_ns = 1e9*t_rise
let t_fall_ns = 1e9*t_fall

* REFERENCE PIN
let m_at = t0 + 0.9u
let m_from = t0 + 0.5u
meas tran vref_start find v(vref) at=$&m_at > /dev/null
meas tran vref_high max v(vref) from=$&m_from > /dev/null
meas tran vref_low min v(vref) from=$&m_from > /dev/null
let vref_dip_mv = 1000*max(vref_high - vref_start, vref_start - vref_low)

print i_final_ma t_rise_ns t_fall_ns vref_dip_mv

* SETTLED START
* The gain stage's schedule node rx (20 pF, the slowest) in either regulator over the 50 us before
* test mode starts.
let m_from = t0 - 50u
let m_to = t0 + 1.9u
meas tran rx_t_start find v(xreg_t.xcore.xgain_rx) at=$&m_from > /dev/null
meas tran rx_t_end find v(xreg_t.xcore.xgain_rx) at=$&m_to > /dev/null
meas tran rx_s_start find v(xreg_s.xcore.xgain_rx) at=$&m_from > /dev/null
meas tran rx_s_end find v(xreg_s.xcore.xgain_rx) at=$&m_to > /dev/null
let schedule_drift_mv = 1000*max(abs(rx_t_end - rx_t_start), abs(rx_s_end - rx_s_start))
print schedule_drift_mv

* START OF THE TEST LOAD'S EDGE
* Its current 45 ns after it passes 0.1 mA; the specification's step carries 1.0 mA then.
let test_ma = 1000*i(Vsense_t)
let m_from = t0 + 10u
meas tran t_start_test when test_ma=0.1 td=$&m_from rise=1 > /dev/null
let t_45 = t_start_test + 45n
meas tran test_ma_45ns find test_ma at=$&t_45 > /dev/null
print test_ma_45ns

* PRELOAD BEFORE THE EDGE
* The pass device's current under the test load over 200 ns that end 100 ns before the test load
* passes 1 mA (the divider, the test load's standing current and the bleed), against the same
* regulator's over the microsecond before the specification's step (the bleed alone).
meas tran t_1ma_test when test_ma=1 td=$&m_from rise=1 > /dev/null
let pre_from = t_1ma_test - 300n
let pre_to = t_1ma_test - 100n
let pass_t = abs(@n.xreg_t.xpass.xmp.nsg13_hv_pmos[ids])
let pass_s = abs(@n.xreg_s.xpass.xmp.nsg13_hv_pmos[ids])
meas tran pass_t_before avg pass_t from=$&pre_from to=$&pre_to > /dev/null
let m_from = t0 + 9u
let m_to = t0 + 10u
meas tran pass_s_before avg pass_s from=$&m_from to=$&m_to > /dev/null
let pass_test_ua = 1e6*pass_t_before
let pass_spec_ua = 1e6*pass_s_before
let preload_ua = pass_test_ua - pass_spec_ua
print pass_test_ua pass_spec_ua preload_ua

* DEVIATIONS AND THEIR RATIOS
let t9 = t0 + 9u
let t10 = t0 + 10u
let t25 = t0 + 25u
let t26 = t0 + 26u
let t40 = t0 + 40u
meas tran vpre_up_t avg v(vout_t) from=$&t9 to=$&t10 > /dev/null
meas tran vmin_t min v(vout_t) from=$&t10 to=$&t26 > /dev/null
meas tran vpre_dn_t avg v(vout_t) from=$&t25 to=$&t26 > /dev/null
meas tran vmax_t max v(vout_t) from=$&t26 to=$&t40 > /dev/null
meas tran vpre_up_s avg v(vout_s) from=$&t9 to=$&t10 > /dev/null
meas tran vmin_s min v(vout_s) from=$&t10 to=$&t26 > /dev/null
meas tran vpre_dn_s avg v(vout_s) from=$&t25 to=$&t26 > /dev/null
meas tran vmax_s max v(vout_s) from=$&t26 to=$&t40 > /dev/null
let undershoot_test_mv = 1000*(vpre_up_t - vmin_t)
let overshoot_test_mv = 1000*(vmax_t - vpre_dn_t)
let undershoot_spec_mv = 1000*(vpre_up_s - vmin_s)
let overshoot_spec_mv = 1000*(vmax_s - vpre_dn_s)
let undershoot_ratio = undershoot_test_mv/undershoot_spec_mv
let overshoot_ratio = overshoot_test_mv/overshoot_spec_mv
print undershoot_test_mv undershoot_spec_mv undershoot_ratio
print overshoot_test_mv overshoot_spec_mv overshoot_ratio

* PEAK SLOPE
* Taken over 50 ns on a 2 ns grid from t0. VOUT's 100 pF absorbs the sub-ns switching blips of a
* few tens of fC, which would otherwise dominate the derivative. The measures above take the
* clocked part alone; linearize makes a new plot current, so this comes last.
linearize load_ma
let points = length(load_ma)
let first = floor(t0/2n)
let load_clocked = load_ma[first,points-1]
let n = length(load_clocked)
let slope = (load_clocked[25,n-1] - load_clocked[0,n-26])/0.05
let didt_peak_ma_per_us = vecmax(abs(slope))
print didt_peak_ma_per_us

.endc
.end
