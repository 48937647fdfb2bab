.include ldo.spice
.include bist_logic.spice
.include ../cells/bist_load.spice
.include ../cells/bist_divider.spice
.include ../cells/bist_ladder.spice
.include ../cells/bist_latch.spice
.include ../cells/bist_levelup.spice
.include ../cells/bist_leveldown.spice

.subckt ldo_bist vin vss vref vout vsense clk rst_n start sdo done

* REGULATOR
Xldo vin vss vref vout vsense nb ldo

* SEQUENCER, 1.2 V DOMAIN
Xlogic vout vss clk rst_n start above below test_en load_en sdo done bist_logic

* LEVEL SHIFTERS
Xup_clk vin vout vss clk clk_hv bist_levelup
Xup_test vin vout vss test_en test_en_hv bist_levelup
Xup_load vin vout vss load_en load_en_hv bist_levelup
Xdown_above vout vss above_hv above bist_leveldown
Xdown_below vout vss below_hv below bist_leveldown

* TEST LOAD
Xload vin vss nb vref vout test_en_hv load_en_hv bist_load

* WINDOW COMPARATOR
Xdivider vss vout test_en_hv div bist_divider
Xladder vref vss lo hi bist_ladder
Xhigh vin vss clk_hv test_en_hv div hi above_hv bist_latch
Xlow vin vss clk_hv test_en_hv lo div below_hv bist_latch
.ends ldo_bist
