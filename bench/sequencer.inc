* Sequencer in d_cosim

* Input loads of the sequencer's pads and wiring
* Each is a wire estimate plus one flop input.
Cclk_wire clk 0 20f
Ctest_en_wire test_en 0 20f
Cwin_ok_wire win_ok 0 20f

* Sample the inputs at half of the 1.8 V rail
* A single threshold keeps a slow edge from passing through an unknown state.
Asequencer_in [clk test_en win_ok] [sequencer_clk sequencer_test_en sequencer_win_ok] sequencer_input
.model sequencer_input adc_bridge in_low=0.9 in_high=0.9 rise_delay=2n fall_delay=2n

* Run the compiled sequencer
* The first bridge line of each vector is bit 2 of the wrapper's port.
Asequencer [sequencer_clk sequencer_test_en sequencer_win_ok]
+ [sequencer_load_en sequencer_test_done sequencer_test_pass] sequencer_logic
.model sequencer_logic d_cosim simulation="$ROOT/build/rtl/sequencer_cosim.so" delay=1n

* Drive the outputs from the 1.8 V rail with real edges
Asequencer_out [sequencer_load_en sequencer_test_done sequencer_test_pass]
+ [load_en_drive test_done_drive test_pass_drive] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20n t_fall=20n

* Output resistance of the sequencer's drivers
Rload_en_out load_en_drive load_en 3k
Rtest_done_out test_done_drive test_done 3k
Rtest_pass_out test_pass_drive test_pass 3k
