* merframe channel
.subckt channel in ref test_in ibias out2 out outref
+ a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old cds_rst test_sel amp_rst servo_hold acquire vdd vss

* The sequencer's servo_hold and acquire outputs are for the summing nodes' leakage servos, which this input
* stage does not have yet, so they end at the port.
xbias ibias ib_pre ib_st2 ib_cds vref outref vdd vss bias_distribution
xpreamp in ref test_in out1 vref ib_pre test_sel_d test_sel_b amp_rst_d amp_rst_b vdd vss preamp
xstage2 out1 out2 vref ib_st2 amp_rst_d amp_rst_b vdd vss second_stage
xcore out2 out outref vref ib_cds
+ a_bot_d a_bot_b a_track_d a_track_b a_rst_d a_rst_b a_new_d a_new_b a_old_d a_old_b
+ b_bot_d b_bot_b b_track_d b_track_b b_rst_d b_rst_b b_new_d b_new_b b_old_d b_old_b
+ cds_rst_d cds_rst_b vdd vss sample_hold_cds

* phase drivers
xbuf_a_bot a_bot_d a_bot vdd vss sg13g2_buf_1
xinv_a_bot a_bot_b a_bot vdd vss sg13g2_inv_1
xbuf_a_track a_track_d a_track vdd vss sg13g2_buf_1
xinv_a_track a_track_b a_track vdd vss sg13g2_inv_1
xbuf_a_rst a_rst_d a_rst vdd vss sg13g2_buf_1
xinv_a_rst a_rst_b a_rst vdd vss sg13g2_inv_1
xbuf_a_new a_new_d a_new vdd vss sg13g2_buf_1
xinv_a_new a_new_b a_new vdd vss sg13g2_inv_1
xbuf_a_old a_old_d a_old vdd vss sg13g2_buf_1
xinv_a_old a_old_b a_old vdd vss sg13g2_inv_1
xbuf_b_bot b_bot_d b_bot vdd vss sg13g2_buf_1
xinv_b_bot b_bot_b b_bot vdd vss sg13g2_inv_1
xbuf_b_track b_track_d b_track vdd vss sg13g2_buf_1
xinv_b_track b_track_b b_track vdd vss sg13g2_inv_1
xbuf_b_rst b_rst_d b_rst vdd vss sg13g2_buf_1
xinv_b_rst b_rst_b b_rst vdd vss sg13g2_inv_1
xbuf_b_new b_new_d b_new vdd vss sg13g2_buf_1
xinv_b_new b_new_b b_new vdd vss sg13g2_inv_1
xbuf_b_old b_old_d b_old vdd vss sg13g2_buf_1
xinv_b_old b_old_b b_old vdd vss sg13g2_inv_1
xbuf_cds_rst cds_rst_d cds_rst vdd vss sg13g2_buf_1
xinv_cds_rst cds_rst_b cds_rst vdd vss sg13g2_inv_1
xbuf_test_sel test_sel_d test_sel vdd vss sg13g2_buf_1
xinv_test_sel test_sel_b test_sel vdd vss sg13g2_inv_1
xbuf_amp_rst amp_rst_d amp_rst vdd vss sg13g2_buf_1
xinv_amp_rst amp_rst_b amp_rst vdd vss sg13g2_inv_1

* wire estimates
* 0.2 fF/um on metal 2 to 4; lengths from a channel of about 150 by 300 um
cwire_out1 out1 vss 30f
cwire_out2 out2 vss 30f
cwire_vref vref vss 60f
cwire_outref outref vss 40f
cwire_out out vss 30f

* The core's inner wires and plates sit here on its nodes, because LVS allows no ideal element in the drawn
* cell. Each memory's Metal5 plate adds about 9 fF to the substrate.
cwire_core_top_a xcore.top_a vss 3f
cwire_core_top_b xcore.top_b vss 3f
cwire_core_bot_a xcore.bot_a vss 10f
cwire_core_bot_b xcore.bot_b vss 10f
cwire_core_sum xcore.sum vss 2f
cwire_core_inn xcore.inn vss 1f
.ends channel
