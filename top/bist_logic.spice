.subckt bist_logic vcore vss clk rst_n start above below test_en load_en sdo done

* INPUT BRIDGES
* One threshold at mid-supply and no band between in_low and in_high. Inside a band the bridge
* gives x, and Icarus takes 0 to x and x to 1 as two posedges, so every clock edge would count twice.
* Every input has the same 100 ps delay, so the order of clock and data edges is kept.
Ain [%vd(clk vss) %vd(rst_n vss) %vd(start vss) %vd(above vss) %vd(below vss)]
+ [clk_d rst_n_d start_d above_d below_d] bist_input
.model bist_input adc_bridge(in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p)

* SEQUENCER
* The deck defines the model bist_sequencer_rtl, since only the deck knows where the compiled
* design lies relative to its run folder.
Aseq [clk_d rst_n_d start_d above_d below_d] [test_en_d load_en_d sdo_d done_d] bist_sequencer_rtl

* OUTPUT DRIVERS
* Bridge delay and edges are 100 ps, near a kit flip-flop's clock-to-output, instead of the 1 ns
* defaults that would put every output several ns late against the clock.
Aout [test_en_d load_en_d sdo_d done_d]
+ [%vd(test_en_a vss) %vd(load_en_a vss) %vd(sdo_a vss) %vd(done_a vss)] bist_output
.model bist_output dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=100p t_fall=100p)

Xtest_en test_en test_en_a vcore vss sg13g2_buf_2   $ drives a level shifter
Xload_en load_en load_en_a vcore vss sg13g2_buf_2   $ drives a level shifter
Xsdo sdo sdo_a vcore vss sg13g2_buf_1
Xdone done done_a vcore vss sg13g2_buf_1

.ends
