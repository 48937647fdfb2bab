* window comparator trip points referred to the output
.include ../cells/bist_latch.spice
.include ../cells/bist_divider.spice
.include ../cells/bist_ladder.spice
.include ../cells/bist_levelup.spice
.include ../cells/bist_leveldown.spice

* SUPPLIES AND REFERENCE
Vin vin_src 0 {vdd}
Rin vin_src vin 10
Cin vin 0 100p
Vcore core_src 0 1.2
Rcore core_src vcore 1
Ccore vcore 0 100p
Vref ref_src 0 {vref}
Rref ref_src vref 10k
Ven en_src 0 {vdd}
Ren en_src en 1k

* The latches are enabled 3 ns before the clock edge, so that every trial
* starts with both outputs cleared. The divider stays enabled throughout.
Vlatch latch_src 0 PWL(0 0 1n 0 2n {vdd})
Rlatch latch_src latch_en 1k

* CLOCK FROM THE 1.2 V DOMAIN
* one rising edge at 5 ns; every trial starts from the operating point in reset
Vclk clk_src 0 PULSE(0 1.2 4n 2n 2n 48n 100n)
Rclk clk_src clk_core 100
Xshift vin vcore 0 clk_core clk bist_levelup

* OUTPUT
* the search alters this source between trials; 100 pF stands for the load domain
Vout out_src 0 1.26
Rout out_src vout 1
Cout vout 0 100p

* WINDOW
Xdivider 0 vout en div bist_divider
Xladder vref 0 lo hi bist_ladder
Xabove vin 0 clk latch_en div hi above bist_latch
Xbelow vin 0 clk latch_en lo div below bist_latch
Xabove_core vcore 0 above above_core bist_leveldown
Xbelow_core vcore 0 below below_core bist_leveldown

.control
save vout div lo hi above below clk

* HIGH EDGE
* Five halvings of a 32 mV span leave a 1 mV bracket, whose midpoint is the
* trip point. The span is wider than the limits, so a trip point outside them
* still reads outside. Outputs are read 45 ns after the edge, within the
* clock's high phase. decision_ns is the slowest clock-to-output delay among
* the trials that set a latch, all of them within a few mV of balance.
setplot const
let kickback_mv = 0
let decision_ns = 0
let kickback_peak_mv = 0
let div_at_decision_v = 0
let hi_at_decision_v = 0
let lo_at_decision_v = 0
let bound_low = 1.244
let bound_high = 1.276
repeat 5
  setplot const
  let setting = (bound_low + bound_high)/2
  alter Vout dc = $&setting
  tran 1n 50n
  let t_last = time[length(time) - 1]
  if t_last < 49.9e-9
    echo "window: a high-edge trial stopped early"
    quit 1
  end
  let decided = v(above)[length(v(above)) - 1]
  let level = v(vout)[0]
  if decided > 0.8
    meas tran t_clock when v(clk)=0.8 rise=1 > /dev/null
    meas tran t_set when v(above)=0.8 rise=1 > /dev/null
    let const.decision_ns = max(const.decision_ns, 1e9*(t_set - t_clock))
    let const.bound_high = level
  else
    let const.bound_low = level
  end
end

* divider and tap in the last trial, 3 ns after the latch clock edge
meas tran t_edge when v(clk)=0.8 rise=1 > /dev/null
let t_decision = t_edge + 3n
let t_kick_end = t_edge + 20n
meas tran div_at_decision_v find v(div) at=$&t_decision > /dev/null
meas tran hi_at_decision_v find v(hi) at=$&t_decision > /dev/null
meas tran div_before find v(div) at=4n > /dev/null
meas tran div_peak max v(div) from=4n to=$&t_kick_end > /dev/null
meas tran div_dip min v(div) from=4n to=$&t_kick_end > /dev/null
let const.kickback_mv = 1000*(div_at_decision_v - div_before)
let const.kickback_peak_mv = 1000*max(div_peak - div_before, div_before - div_dip)
let const.div_at_decision_v = div_at_decision_v
let const.hi_at_decision_v = hi_at_decision_v
setplot const
let high_edge_error_mv = 1000*((bound_low + bound_high)/2 - 1.26)

* LOW EDGE
let bound_low = 1.124
let bound_high = 1.156
repeat 5
  setplot const
  let setting = (bound_low + bound_high)/2
  alter Vout dc = $&setting
  tran 1n 50n
  let t_last = time[length(time) - 1]
  if t_last < 49.9e-9
    echo "window: a low-edge trial stopped early"
    quit 1
  end
  let decided = v(below)[length(v(below)) - 1]
  let level = v(vout)[0]
  if decided > 0.8
    meas tran t_clock when v(clk)=0.8 rise=1 > /dev/null
    meas tran t_set when v(below)=0.8 rise=1 > /dev/null
    let const.decision_ns = max(const.decision_ns, 1e9*(t_set - t_clock))
    let const.bound_low = level
  else
    let const.bound_high = level
  end
end
meas tran t_edge when v(clk)=0.8 rise=1 > /dev/null
let t_decision = t_edge + 3n
meas tran lo_at_decision_v find v(lo) at=$&t_decision > /dev/null
let const.lo_at_decision_v = lo_at_decision_v
setplot const
let low_edge_error_mv = 1000*((bound_low + bound_high)/2 - 1.14)

print high_edge_error_mv low_edge_error_mv
print div_at_decision_v hi_at_decision_v lo_at_decision_v kickback_mv kickback_peak_mv
print decision_ns
.endc
.end
