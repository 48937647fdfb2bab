* window comparator trip points referred to the output
.include ../cells/bist_latch.spice
.include ../cells/bist_divider.spice
.include ../cells/bist_ladder.spice
.include ../cells/bist_levelup.spice
.include ../cells/bist_leveldown.spice

* SUPPLIES AND REFERENCE
Vin vin_src 0 {vdd}
Rin vin_src vin 10
Vcore core_src 0 1.2
Rcore core_src vcore 1
Vref ref_src 0 {vref}
Rref ref_src vref 10k
Ven en_src 0 {vdd}
Ren en_src en 1k

* CLOCK FROM THE 1.2 V DOMAIN
Vclk clk_src 0 PULSE(0 1.2 200n 2n 2n 48n 100n)
Rclk clk_src clk_core 100
Xshift vin vcore 0 clk_core clk bist_levelup

* OUTPUT RAMPS
* Each edge is approached from inside the window at 0.25 mV per clock period,
* starting 16 mV away.
Vout out_src 0 PWL(0 1.244 0.5u 1.244 13.3u 1.276 13.5u 1.276 13.6u 1.156 14u 1.156 26.8u 1.124)
Rout out_src vout 1

* WINDOW
Xdivider 0 vout en div bist_divider
Xladder vref 0 lo hi bist_ladder
Xabove vin 0 clk en div hi above bist_latch
Xbelow vin 0 clk en lo div below bist_latch
Xabove_core vcore 0 above above_core bist_leveldown
Xbelow_core vcore 0 below below_core bist_leveldown

.control
save vout div lo hi above below clk
tran 0.5n 26.8u

* TRIP POINTS
* The decision belongs to the last clock edge before the output rises.
let period = 100n
let first_edge = 201n
meas tran t_above when v(above)=0.8 rise=1
meas tran t_below when v(below)=0.8 rise=1
let t_high = first_edge + period*floor((t_above - first_edge)/period)
let t_low = first_edge + period*floor((t_below - first_edge)/period)
meas tran vout_high find v(vout) at=$&t_high
meas tran vout_low find v(vout) at=$&t_low
let high_edge_error_mv = 1000*(vout_high - 1.26)
let low_edge_error_mv = 1000*(vout_low - 1.14)

* LATCH INPUTS AT THE DECISION
let t_high_decision = t_high + 4n
let t_low_decision = t_low + 4n
meas tran div_at_decision_v find v(div) at=$&t_high_decision
meas tran hi_at_decision_v find v(hi) at=$&t_high_decision
meas tran lo_at_decision_v find v(lo) at=$&t_low_decision

* KICKBACK
* largest excursion of div in the 20 ns after an edge, 20 periods in
let t_kick = first_edge + 20*period
let t_kick_start = t_kick - 1n
let t_kick_end = t_kick + 20n
meas tran div_before find v(div) at=$&t_kick_start
meas tran div_peak max v(div) from=$&t_kick_start to=$&t_kick_end
meas tran div_dip min v(div) from=$&t_kick_start to=$&t_kick_end
let kickback_mv = 1000*max(div_peak - div_before, div_before - div_dip)

print high_edge_error_mv low_edge_error_mv
print div_at_decision_v hi_at_decision_v lo_at_decision_v kickback_mv
.endc
.end
