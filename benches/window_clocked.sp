* window comparator trip points referred to the output, with the tester's clock running
.include ../cells/bist_latch.spice
.include ../cells/bist_divider.spice
.include ../cells/bist_ladder.spice
.include ../cells/bist_levelup.spice
.include ../cells/bist_leveldown.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The window blocks are wired as in ldo_bist. The tester's 10 MHz clock (1 ns edges) and test_en
* enter the 1.2 V domain through sg13g2_buf_2 cells powered from the output, as they do through
* the sequencer, and reach the latches and the divider through the level-ups. The clock runs
* from the start; test_en rises at t_en, and the latches sample on every cycle through the
* sequencer's 80 settle cycles (8 us) before the output is swept through each edge at 0.8 mV a
* period, from inside the window outwards. A trip point is the output midway between the last
* in-window decision and the first out-of-window one. Unlike benches/window.sp, each decision
* here carries the kickback of every cycle before it.

* rshunt gives every node 1e12 Ohm to ground (3.6 pA at VIN). Without it, one mismatch sample at
* fast_cold stopped with 'timestep too small' at a clock edge 0.7 us into the low sweep.
.options rshunt=1e12

.param period=100n t_en=0.5u
.param t_high={t_en + 8u}
.param t_low={t_high + 4.5u}

* SUPPLIES AND REFERENCE
Vin vin_src 0 {vdd}
Rin vin_src vin 10
Cin vin 0 100p
Vref ref_src 0 {vref}
Rref ref_src vref 10k

* OUTPUT
* 1.2 V through the settle cycles, then 1.244 to 1.276 V and 1.156 to 1.124 V in 40 periods each;
* the spans are wider than the limits, so a trip point outside them still reads outside.
Vout out_src 0 PWL(0 1.2 {t_high - 0.5u} 1.2 {t_high} 1.244 {t_high + 4u} 1.276
+ {t_low - 0.2u} 1.156 {t_low} 1.156 {t_low + 4u} 1.124)
Rout out_src vout 2
Cout vout 0 100p

* TESTER'S CLOCK AND TEST ENABLE, 1.2 V DOMAIN
Vclk clk_src 0 PULSE(0 1.2 {period/2 - 0.5n} 1n 1n {period/2 - 1n} {period})
Xbuf_clk clk clk_src vout 0 sg13g2_buf_2
Vten ten_src 0 PWL(0 0 {t_en} 0 {t_en + 1n} 1.2)
Xbuf_test test_en ten_src vout 0 sg13g2_buf_2

* WINDOW, AS IN LDO_BIST
Xup_clk vin vout 0 clk clk_hv bist_levelup
Xup_test vin vout 0 test_en test_en_hv bist_levelup
Xdivider 0 vout test_en_hv div bist_divider
Xladder vref 0 lo hi bist_ladder
Xhigh vin 0 clk_hv test_en_hv div hi above_hv bist_latch
Xlow vin 0 clk_hv test_en_hv lo div below_hv bist_latch
Xdown_above vout 0 above_hv above bist_leveldown
Xdown_below vout 0 below_hv below bist_leveldown
Cabove above 0 5f
Cbelow below 0 5f

.control
save vout div hi lo above below clk
tran 2n 17u

* A run that stops early must give no trip point, because the searches below would read the
* truncated sweep as an edge outside it.
let t_last = time[length(time) - 1]
if t_last < 16.99e-6
  echo "window_clocked: the transient stopped at $&t_last s of 17 us"
  quit 1
end

* t_high, t_low and period as in the .param lines above (the control language cannot read them)
let t_high = 8.5e-6
let t_low = 13e-6
let period = 100e-9
let t_first_edge = 50e-9

* div against three quarters of the output 2 ns before the clock edge at 7.95 us, the last one
* before the output starts towards the first sweep
let t_pre = t_high - 0.55e-6 - 2e-9
meas tran div_pre find v(div) at=$&t_pre > /dev/null
meas tran vout_pre find v(vout) at=$&t_pre > /dev/null
let div_offset_mv = 1000*(div_pre - 0.75*vout_pre)

* HIGH EDGE
let t_end = t_high + 4e-6
meas tran above_start find v(above) at=$&t_high > /dev/null
meas tran above_max max v(above) from=$&t_high to=$&t_end > /dev/null
if above_start > 0.6
  let high_edge_error_mv = 1000*(1.244 - 1.26)
else
  if above_max < 0.6
    let high_edge_error_mv = 1000*(1.276 - 1.26)
  else
    meas tran t_out when v(above)=0.6 rise=1 from=$&t_high > /dev/null
    let k = floor((t_out - t_first_edge)/period)
    let t_edge = t_first_edge + k*period
    let t_edge_in = t_edge - period
    meas tran v_out find v(vout) at=$&t_edge > /dev/null
    meas tran v_in find v(vout) at=$&t_edge_in > /dev/null
    let high_edge_error_mv = 1000*((v_out + v_in)/2 - 1.26)
  end
end

* LOW EDGE
let t_end = t_low + 4e-6
meas tran below_start find v(below) at=$&t_low > /dev/null
meas tran below_max max v(below) from=$&t_low to=$&t_end > /dev/null
if below_start > 0.6
  let low_edge_error_mv = 1000*(1.156 - 1.14)
else
  if below_max < 0.6
    let low_edge_error_mv = 1000*(1.124 - 1.14)
  else
    meas tran t_out when v(below)=0.6 rise=1 from=$&t_low > /dev/null
    let k = floor((t_out - t_first_edge)/period)
    let t_edge = t_first_edge + k*period
    let t_edge_in = t_edge - period
    meas tran v_out find v(vout) at=$&t_edge > /dev/null
    meas tran v_in find v(vout) at=$&t_edge_in > /dev/null
    let low_edge_error_mv = 1000*((v_out + v_in)/2 - 1.14)
  end
end

print high_edge_error_mv low_edge_error_mv div_offset_mv
.endc
.end
