* self-test load current, edges and reference disturbance; the regulator under the test load as the
* self-test applies it against the same regulator under the specification's step
.include ../cells/bist_load.spice
.include ../cells/bist_divider.spice
.include ../top/ldo.spice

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
Vtest test_src 0 PWL(0 0 1u 0 1.005u {vdd})
Rtest test_src test 1k
Ven en_src 0 PWL(0 0 9u 0 9.005u {vdd} 15u {vdd} 15.005u 0)
Ren en_src en 1k

XDUT vin 0 nb vref vout test en bist_load

* THE REGULATOR UNDER THE TEST LOAD
* As the self-test applies it: test mode with the divider on from 2 us, the load's enable 8 us
* later (the sequencer's 80 settle cycles), released after 16 us (160 cycles). Both regulators start
* from their operating point at full VIN, the state of a part that has waited at sort.
Vsup_t sup_t 0 {vdd}
Rsup_t sup_t vin_t 0.5
Vr_t ref_t 0 {vref}
Rref_t ref_t vref_t 10k
Xreg_t vin_t 0 vref_t vout_t vout_t nb_t ldo
Cl_t vout_t 0 100p
Vtest_t test_t_src 0 PWL(0 0 2u 0 2.002u {vdd})
Rtest_t test_t_src test_t 1k
Ven_t en_t_src 0 PWL(0 0 10u 0 10.002u {vdd} 26u {vdd} 26.002u 0)
Ren_t en_t_src en_t 1k
Xdiv_t 0 vout_t test_t div_t bist_divider
Vsense_t vout_t load_t 0
Xload_t vin_t 0 nb_t vref_t load_t test_t en_t bist_load

* THE SAME REGULATOR UNDER THE SPECIFICATION'S STEP
* Test mode off (no divider, no test load), the pass device on its bleed alone; 0 to 20 mA in 1 us
* at 10 us and back at 26 us.
Vsup_s sup_s 0 {vdd}
Rsup_s sup_s vin_s 0.5
Vr_s ref_s 0 {vref}
Rref_s ref_s vref_s 10k
Xreg_s vin_s 0 vref_s vout_s vout_s nb_s ldo
Cl_s vout_s 0 100p
Iload_s vout_s 0 pwl(0 0 10u 0 11u 20m 26u 20m 27u 0)

* KLU, as in the step bench.
.options klu
.nodeset v(vout_t)=1.2 v(vout_s)=1.2 v(nb_t)=0.85 v(nb_s)=0.85

.control
* Where the operating point fails, ngspice falls back to a transient from the node sets (as in the
* loop bench).
optran 1 1 1 100n 60u 0
save vref i(Vhold) vout_t vout_s i(Vsense_t)
save @n.xreg_t.xpass.xmp.nsg13_hv_pmos[ids] @n.xreg_s.xpass.xmp.nsg13_hv_pmos[ids]
tran 2n 40u
let load_ma = -1000*i(Vhold)

* FINAL CURRENT
meas tran i_final_ma avg load_ma from=13.5u to=14.9u > /dev/null
let low_mark = 0.1*i_final_ma
let high_mark = 0.9*i_final_ma

* EDGES
meas tran t_rise trig load_ma val=$&low_mark rise=1 targ load_ma val=$&high_mark rise=1 > /dev/null
meas tran t_fall trig load_ma val=$&high_mark fall=1 targ load_ma val=$&low_mark fall=1 > /dev/null
let t_rise_ns = 1e9*t_rise
let t_fall_ns = 1e9*t_fall

* REFERENCE PIN
meas tran vref_start find v(vref) at=0.9u > /dev/null
meas tran vref_high max v(vref) > /dev/null
meas tran vref_low min v(vref) > /dev/null
let vref_dip_mv = 1000*max(vref_high - vref_start, vref_start - vref_low)

print i_final_ma t_rise_ns t_fall_ns vref_dip_mv

* START OF THE TEST LOAD'S EDGE
* Its current 45 ns after it passes 0.1 mA; the specification's step carries 1.0 mA then.
let test_ma = 1000*i(Vsense_t)
meas tran t_start_test when test_ma=0.1 rise=1 > /dev/null
let t_45 = t_start_test + 45n
meas tran test_ma_45ns find test_ma at=$&t_45 > /dev/null
print test_ma_45ns

* PRELOAD BEFORE THE EDGE
* The pass device's current under the test load over 200 ns that end 100 ns before the test load
* passes 1 mA (the divider, the test load's standing current and the bleed), against the same
* regulator's over the microsecond before the specification's step (the bleed alone).
meas tran t_1ma_test when test_ma=1 rise=1 > /dev/null
let pre_from = t_1ma_test - 300n
let pre_to = t_1ma_test - 100n
let pass_t = abs(@n.xreg_t.xpass.xmp.nsg13_hv_pmos[ids])
let pass_s = abs(@n.xreg_s.xpass.xmp.nsg13_hv_pmos[ids])
meas tran pass_t_before avg pass_t from=$&pre_from to=$&pre_to > /dev/null
meas tran pass_s_before avg pass_s from=9u to=10u > /dev/null
let pass_test_ua = 1e6*pass_t_before
let pass_spec_ua = 1e6*pass_s_before
let preload_ua = pass_test_ua - pass_spec_ua
print pass_test_ua pass_spec_ua preload_ua

* DEVIATIONS AND THEIR RATIOS
meas tran vpre_up_t avg v(vout_t) from=9u to=10u > /dev/null
meas tran vmin_t min v(vout_t) from=10u to=26u > /dev/null
meas tran vpre_dn_t avg v(vout_t) from=25u to=26u > /dev/null
meas tran vmax_t max v(vout_t) from=26u to=40u > /dev/null
meas tran vpre_up_s avg v(vout_s) from=9u to=10u > /dev/null
meas tran vmin_s min v(vout_s) from=10u to=26u > /dev/null
meas tran vpre_dn_s avg v(vout_s) from=25u to=26u > /dev/null
meas tran vmax_s max v(vout_s) from=26u to=40u > /dev/null
let undershoot_test_mv = 1000*(vpre_up_t - vmin_t)
let overshoot_test_mv = 1000*(vmax_t - vpre_dn_t)
let undershoot_spec_mv = 1000*(vpre_up_s - vmin_s)
let overshoot_spec_mv = 1000*(vmax_s - vpre_dn_s)
let undershoot_ratio = undershoot_test_mv/undershoot_spec_mv
let overshoot_ratio = overshoot_test_mv/overshoot_spec_mv
print undershoot_test_mv undershoot_spec_mv undershoot_ratio
print overshoot_test_mv overshoot_spec_mv overshoot_ratio

* PEAK SLOPE
* Taken over 50 ns on the run's 2 ns grid. VOUT's 100 pF absorbs the sub-ns switching
* blips of a few tens of fC, which would otherwise dominate the derivative.
* linearize makes a new plot current, so this comes last.
linearize load_ma
let points = length(load_ma)
let slope = (load_ma[25,points-1] - load_ma[0,points-26])/0.05
let didt_peak_ma_per_us = vecmax(abs(slope))
print didt_peak_ma_per_us

.endc
.end
