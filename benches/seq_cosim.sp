Sequencer cosimulation bench
.include ../top/bist_logic.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SEQUENCER MODEL
* The short build counts 4, 16 and 16 cycles instead of 80, 160 and 160, so the run stays near 5 us.
* The d_cosim output delay is 100 ps like the bridges in bist_logic, not the 1 ns default.
.model bist_sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/bist_sequencer_short.vvp"] delay=100p)

.param period=100n cycles=52

* SUPPLY AND CONTROLS
* The clock rises at 50 ns + k period, so start is first sampled high at 350 ns (cycle 0).
Vcore core_supply 0 1.2
Rcore core_supply vcore 1
Vclk clk_source 0 pulse(0 1.2 {period/2 - 1n} 2n 2n {period/2 - 2n} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 1.2 10n 1.2 12n 0 220n 0 222n 1.2)
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 320n 0 322n 1.2 520n 1.2 522n 0)
Rstart start_source start 1k

* PLANTED LATCH DECISIONS
* The latch outputs change 20 ns after the rising edge that they resolve on. Decisions on cycles 5
* to 36 are counted: above on 4-5, 8-13 and 27-28, below on 24-28 and 36-37, so the count is 13.
Vabove above_source 0 pwl(0 0 770n 0 772n 1.2 970n 1.2 972n 0 1170n 0 1172n 1.2 1770n 1.2 1772n 0
+ 3070n 0 3072n 1.2 3270n 1.2 3272n 0)
Rabove above_source above 1k
Vbelow below_source 0 pwl(0 0 2770n 0 2772n 1.2 3170n 1.2 3172n 0 3970n 0 3972n 1.2 4170n 1.2 4172n 0)
Rbelow below_source below 1k

Xlogic vcore 0 clk rst_n start above below test_en load_en sdo done bist_logic

* OUTPUT LOADS
Ctest_en test_en 0 20f
Cload_en load_en 0 20f
Csdo sdo 0 20f
Cdone done 0 20f

.tran {period/100} {cycles*period}

.control
save clk load_en sdo done
run
let period = 100n
let planted = 13

* LOAD TIMING
meas tran t_load_on when v(load_en)=0.6 rise=1
meas tran t_load_off when v(load_en)=0.6 fall=1
let from = t_load_on - period/2
meas tran t_launch when v(clk)=0.6 fall=1 td=$&from
let load_cycles = (t_load_off - t_load_on)/period
let load_delay_ns = (t_load_on - t_launch)/1n
echo "load_cycles = $&load_cycles"
echo "load_delay_ns = $&load_delay_ns"

* SERIAL FRAME
* The tester strobes sdo on the nine falling edges before done rises: count MSB first, then pass.
meas tran t_done when v(done)=0.6 rise=1
let from = t_done - 9*period
let count = 0
let index = 0
while index lt 9
  meas tran t_strobe when v(clk)=0.6 fall=1 td=$&from
  meas tran v_sdo find v(sdo) at=$&t_strobe
  if index lt 8
    let count = 2*count + (v_sdo gt 0.6)
  else
    let pass = v_sdo gt 0.6
  end
  let from = t_strobe + period/2
  let index = index + 1
end
let cosim_ok = (count eq planted) and (pass eq (planted eq 0))
echo "count = $&count"
echo "pass = $&pass"
echo "cosim_ok = $&cosim_ok"
.endc
