* Sequencer RTL under Icarus (d_cosim), bridged to the channel supply
.subckt sequencer_cosim clk strobe test_en rst_n a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old
+ cds_rst test_sel amp_rst servo_hold acquire vdd vss

* Inputs, one threshold at mid-supply so that no unknown reaches the clock
ainputs [%vd(clk vss) %vd(strobe vss) %vd(test_en vss) %vd(rst_n vss)]
+ [clk_d strobe_d test_en_d rst_n_d] sequencer_in
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n

* RTL
* ngspice lowers the case of sim_args. Signoff replaces $ROOT and links the file into the run folder, and a deck
* run by hand must start next to a link named $root to the project's root. One instance per deck, since a
* second one crashes ngspice.
asequencer [clk_d strobe_d test_en_d rst_n_d]
+ [a_bot_d a_track_d a_rst_d a_new_d a_old_d b_bot_d b_track_d b_rst_d b_new_d b_old_d cds_rst_d test_sel_d amp_rst_d servo_hold_d acquire_d]
+ sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer.vvp"] delay=1n

* Outputs
aoutputs [a_bot_d a_track_d a_rst_d a_new_d a_old_d b_bot_d b_track_d b_rst_d b_new_d b_old_d cds_rst_d test_sel_d amp_rst_d servo_hold_d acquire_d]
+ [%vd(a_bot vss) %vd(a_track vss) %vd(a_rst vss) %vd(a_new vss) %vd(a_old vss) %vd(b_bot vss) %vd(b_track vss)
+ %vd(b_rst vss) %vd(b_new vss) %vd(b_old vss) %vd(cds_rst vss) %vd(test_sel vss) %vd(amp_rst vss)
+ %vd(servo_hold vss) %vd(acquire vss)] sequencer_out
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

.ends sequencer_cosim
