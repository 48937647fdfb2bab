* Tester around ldo_bist, shared by the self-test benches. The deck sets t_clock, t_reset and
* t_start.
* VIN ramps from 0 V, so the operating point is the unpowered circuit (at full VIN it does not
* converge); vref is steady, so the ladder taps start settled.

* SUPPLY AND REFERENCE
Vsup sup 0 pwl(0 0 2u {vdd})
Rsup sup vin 0.5
Vr ref 0 {vref}
Rref ref vref 10k

* TESTER CLOCK AND CONTROLS, 1.2 V DOMAIN
* The clock starts at t_clock, after the supply is up (and, in the self-test bench, the output has
* settled); reset is released and start pulsed for 200 ns after it.
Vclk clk_source 0 pulse(0 1.2 {t_clock + period/2 - 1n} 2n 2n {period/2 - 2n} {period})
Rclk clk_source clk 50
Vrst rst_source 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} 1.2)
Rrst rst_source rst_n 1k
Vstart start_source 0 pwl(0 0 {t_start} 0 {t_start + 2n} 1.2 {t_start + 200n} 1.2 {t_start + 202n} 0)
Rstart start_source start 1k

* DEVICE UNDER TEST AND ITS LOAD DOMAIN
Xdut vin 0 vref vout vout clk rst_n start sdo done ldo_bist
Cl vout 0 100p
Csdo sdo 0 1p
Cdone done 0 1p
