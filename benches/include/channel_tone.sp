* A tone between the electrodes and the whole channel, the tester idle
* The deck that includes this sets tone_hz and tone_at as well as what channel_bench.sp needs.

* electrodes
vtissue tissue_ref 0 0.45
vtone tissue_in tissue_ref sin(0 0.5m {tone_hz} {tone_at})
xelectrode_in tissue_in in electrode
xelectrode_ref tissue_ref ref electrode

* tester levels, idle
vtest test_source 0 0.45
rtest test_source test_in 1k

xchannel in ref test_in ibias out2 out outref a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old
+ cds_rst test_sel amp_rst servo_hold acquire vdd vss channel
