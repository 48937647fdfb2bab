* self-test load current, edges and reference disturbance
.include ../cells/bist_load.spice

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

.control
save vref i(Vhold)
tran 10n 20u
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

* PEAK SLOPE
* Taken over 50 ns on a 10 ns grid. VOUT's 100 pF absorbs the sub-ns switching
* blips of a few tens of fC, which would otherwise dominate the derivative.
linearize load_ma
let points = length(load_ma)
let slope = (load_ma[5,points-1] - load_ma[0,points-6])/0.05
let didt_peak_ma_per_us = vecmax(abs(slope))
print didt_peak_ma_per_us
.endc
.end
