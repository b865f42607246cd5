merframe power: whole channel from reset through the acquire phase, analog supply power over two frames

.include ../cells/pseudo_resistor.sp
.include ../cells/ota_telescopic.sp
.include ../cells/bias_distribution.sp
.include ../cells/preamp.sp
.include ../cells/second_stage.sp
.include ../cells/sample_hold_cds.sp
.include ../cells/channel.sp
.include include/sequencer_cosim.sp
.include include/channel_bench.sp

.param period=312.5n
* STROBE k is registered at 2050.3125 us + (k - 1) * 40 us, after the acquire phase has ended at about 2043 us
.param strobe_at={6560*period + period/2}
.param test_en_level=0
.param release_at=2u

* the channel's current, through a 0 V source
vanalog vdd vdd_analog 0

* electrodes, no signal
vtissue tissue 0 0.45
xelectrode_in tissue in electrode
xelectrode_ref tissue ref electrode

vtest test_source 0 0.45
rtest test_source test_in 1k

xchannel in ref test_in ibias out2 out outref a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old
+ cds_rst test_sel amp_rst servo_hold acquire vdd_analog vss channel

.control
set num_threads=1

* XSPICE cuts trtol to 1 when A devices are present, which takes half as many steps again; 7 is the analog default
set xtrtol=7
save v(vdd) i(vanalog) v(a_bot)
* saved from just before STROBE 2
tran 50n 2171u 2085u

* a sequencer that never ran leaves no capture
meas tran first_capture_s when v(a_bot)=0.5 fall=1

* two frames from STROBE 2
meas tran analog_a avg i(vanalog) from=2090.3125u to=2170.3125u
meas tran supply_v avg v(vdd) from=2090.3125u to=2170.3125u
* IBIAS comes from the same supply in use, so it counts as analog power
let power = (analog_a + 1u) * supply_v * 1e6
echo "power_uw = $&power"
.endc
.end
