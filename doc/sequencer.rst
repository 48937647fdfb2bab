Self-test sequencer
===================

The sequencer (``rtl/bist_sequencer.sv``) runs the wafer-sort self-test on
the tester's 10 MHz clock in the 1.2 V domain. Once start is sampled high it
enables the divider and latches, waits for the divider to settle, steps the
test load up and down, counts the latch decisions that fall outside the
window, and shifts the count out with a pass bit. It is written for
sg13g2_stdcell, with an asynchronous active-low reset on every flip-flop.

Ports
-----

========= ========= =====================================================
Port      Direction Function
========= ========= =====================================================
clk       in        tester clock, 10 MHz
rst_n     in        asynchronous reset, active low
start     in        starts a run when sampled high after being low
above     in        latch output, VOUT above the window
below     in        latch output, VOUT below the window
test_en   out       enables the divider and the latch clocks
load_en   out       steps the test load on
sdo       out       serial result, count MSB first, then the pass bit
done      out       result complete
========= ========= =====================================================

test_en, load_en, sdo and done are low in reset and in idle. A start that is
still high when the run ends does not start another run; start has to be
sampled low and then high again. It is ignored while a run is in progress.

Operation
---------

We number the rising clock edges from the one that samples start high (R0)
and call the falling edge after Rk Fk. The default counts are 80 cycles of
settling, 160 with the load on and 160 with it off. Every output but load_en
is a rising-edge flip-flop. load_en comes from a falling-edge flip-flop fed
by the state machine, so the latches, which decide on the rising edge, sample
VOUT half a period after each load edge.

The latches resolve on a rising edge and the sequencer samples them on the
next one. Every decision taken inside the 320-cycle load window (R81 to
R400) is counted, one cycle late, on R82 to R401. A cycle with above or below
asserted adds one to an 8-bit counter that saturates at 255. The pass bit
is 1 when the count is zero.

====================================== ============= =============================
Event                                  Edge          Time after R0 at 10 MHz
====================================== ============= =============================
test_en rises                          R0            0
load_en rises                          F80           8.05 us
load_en falls                          F240          24.05 us
latch decisions counted                R81 to R400   8.1 to 40.0 us
above and below sampled into the count R82 to R401   8.2 to 40.1 us
sdo carries count bit 7 to bit 0       R402 to R409  40.2 to 40.9 us
sdo carries the pass bit               R410          41.0 us
done rises, test_en falls              R411          41.1 us
====================================== ============= =============================

The tester must sample sdo on the falling edges F402 to F410, which are the
nine falling edges just before done rises. They give count bits 7 to 0 and
then the pass bit. sdo changes only on rising edges, so each of these
samples sits half a period from an sdo transition. sdo then keeps the pass
bit, and done and the result hold until reset or the next start.

For counts S, H and L in place of 80, 160 and 160, load_en rises on F(S) and
falls on F(S+H), the counted decisions are R(S+1) to R(S+H+L), sdo is
sampled on F(S+H+L+2) to F(S+H+L+10) and done rises on R(S+H+L+11).

Cosimulation
------------

``top/bist_logic.spice`` wraps the sequencer for ngspice. The compiled design
runs in a d_cosim instance through the Icarus shim (simulation="ivlng"). Its
inputs come through adc_bridge with a single threshold at 0.6 V, and its
outputs leave through dac_bridge into sg13g2_buf cells powered from vcore,
so every output has a transistor driver. Every bridge and the d_cosim output
have a delay of 100 ps, and the dac_bridge edges take 100 ps.

``make rtl`` compiles ``build/rtl/bist_sequencer.vvp`` with the default counts,
``build/rtl/bist_sequencer_short.vvp`` with counts of 4, 16 and 16 for the
cosimulation bench, and ``build/rtl/bist_sequencer_dip.vvp`` with 80, 16 and 16
for the dip bench, whose divider must settle as a part's does. The deck, not the subcircuit, defines the model
``bist_sequencer_rtl`` and names the build as
``$ROOT/build/rtl/<name>.vvp``. signoff replaces ``$ROOT`` and links the file
into the run folder. To run a deck by hand, replace ``$ROOT`` with the
absolute path of the work tree first, because ngspice expands no variable in
``sim_args`` and lowers the case of the path.

The module carries a timescale of 1 ns / 1 ps, because ivlng advances Icarus
in units of its time precision, and without one every event falls on whole
seconds.

Note that the adc_bridge gives x between in_low and in_high, and Icarus takes
both 0 to x and x to 1 as a posedge. A threshold band therefore clocks the
sequencer twice on a slow edge. The bridges also read their inputs only at
ngspice's time points, so a data edge within one time step of a clock edge
can reach Icarus together with it. Data edges must trail the clock edge by
more than a time step. The seq_cosim bench moves above and below 20 ns after
the rising edge.
