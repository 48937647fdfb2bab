Self-test against a short deep dip that it must count
.include ../top/ldo_bist.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* The sequencer with the product's 80 settle cycles, then 16 load and 16 idle cycles (the product's
* RTL with shorter load and idle counts). The divider settles over the settle cycles once it is
* switched on, so the planted dip meets it settled, as a part's step does.
.model bist_sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/bist_sequencer_dip.vvp"] delay=100p)

* SOLVER
* KLU, as in the selftest bench, whose cold corners Sparse 1.3 slowed twofold; at typ this case
* then took 278 s of one core instead of 312 s, with the same count.
.options klu

.param vref=1.2 period=100n
.param t_clock=2.5u t_reset=3u t_start=3.42u
.include tester.inc

* DEFECTIVE OUTPUT
* An ideal source holds the output, rising with VIN, and stands for a regulator that fails its step: the output
* reaches 100 mV low 32 ns after the load starts and is back inside 60 mV 60 ns after it. The
* first latch sample after the load starts falls 50 ns after it, so the dip must be counted.
* t_dip is the rise of load_en through half the 1.2 V rail, which the deck prints to keep it honest.
.param t_dip=11.5004u
Vforce vout 0 pwl(0 0 2u 1.2 {t_dip} 1.2 {t_dip + 32n} 1.1 {t_dip + 60n} 1.14 {t_dip + 90n} 1.2)

.tran 10n 16.4u

.control
save vout clk sdo done xdut.load_en
run
wrdata selftest.txt v(clk) v(sdo) v(done)
meas tran t_on when v(xdut.load_en)=0.6 rise=1
let dip_offset_ns = 1e9*(t_on - 11.5004e-6)
echo "dip_offset_ns = $&dip_offset_ns"
.endc
.end
