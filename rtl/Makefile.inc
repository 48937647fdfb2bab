# SEQUENCER RTL
# d_cosim loads the .vvp through the ivlng shim and libvvp installed with ngspice,
# so nothing else is built.

RTL_BUILD := build/rtl
RTL_SOURCES := rtl/bist_sequencer.sv
IVERILOG_FLAGS := -g2012 -Wall -s bist_sequencer

# Short counts for the cosimulation benches only. The product build keeps the defaults. The dip
# bench keeps the product's 80 settle cycles, over which the divider settles once it is switched on.
RTL_SHORT_COUNTS := -Pbist_sequencer.SETTLE_CYCLES=4 \
                    -Pbist_sequencer.HIGH_CYCLES=16 \
                    -Pbist_sequencer.LOW_CYCLES=16
RTL_DIP_COUNTS := -Pbist_sequencer.SETTLE_CYCLES=80 \
                  -Pbist_sequencer.HIGH_CYCLES=16 \
                  -Pbist_sequencer.LOW_CYCLES=16

.PHONY: rtl
rtl: $(RTL_BUILD)/bist_sequencer.vvp $(RTL_BUILD)/bist_sequencer_short.vvp $(RTL_BUILD)/bist_sequencer_dip.vvp

$(RTL_BUILD)/bist_sequencer.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/bist_sequencer_short.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) $(RTL_SHORT_COUNTS) -o $@ $(RTL_SOURCES)

$(RTL_BUILD)/bist_sequencer_dip.vvp: $(RTL_SOURCES) | $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) $(RTL_DIP_COUNTS) -o $@ $(RTL_SOURCES)

$(RTL_BUILD):
	mkdir -p $@
