merframe testmode: from reset through the acquire phase, then three test sequences at TEST_IN = VREF + 30 mV, VREF - 30 mV, and VREF - 30 mV with a step at IN

.include ../cells/pseudo_resistor.sp
.include ../cells/ota_telescopic.sp
.include ../cells/bias_distribution.sp
.include ../cells/preamp.sp
.include ../cells/second_stage.sp
.include ../cells/sample_hold_cds.sp
.include ../cells/channel.sp
.include include/sequencer_cosim.sp
.include include/channel_bench.sp

* Timing. STROBE k is registered at 2066.25 us + (k - 1) * 40 us, after the acquire phase has ended at about
* 2061 us. TEST_EN stays high, so the sequencer starts a sequence at the second STROBE, one frame after the
* acquire phase, and again after each hold-off (STROBEs 11 and 20). Each step frame is captured four STROBEs
* after its zero frame.
.param period=312.5n
.param strobe_at={6611*period + period/2}
.param level_change_at=2380.9375u
.param in_step_at=2827.0375u
.param test_en_level={vdd}
.param release_at=20u

* electrodes
vtissue tissue_ref 0 0.45
vstep tissue_in tissue_ref pwl(0 0 {in_step_at} 0 {in_step_at + 1n} 0.3m)
xelectrode_in tissue_in in electrode
xelectrode_ref tissue_ref ref electrode

* tester levels
* The tester reads OUT2 while RST_N holds the channel in reset, where the second stage's reset leaves it at
* VREF plus the OTA's offset, and sets both TEST_IN levels from that reading.
etester_probe probe 0 out2 0 1
stester_sample probe held sample_gate 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
vtester_sample sample_gate 0 pwl(0 1 19u 1 19.01u 0)
ctester_hold held 0 1n
etester_level monitor 0 held 0 1
vlevel test_source monitor pwl(0 30m {level_change_at} 30m {level_change_at + 1u} -30m)
rtest test_source test_in 1k

xchannel in ref test_in ibias out2 out outref a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old
+ cds_rst test_sel amp_rst servo_hold acquire vdd vss channel

.control
set num_threads=1

* XSPICE cuts trtol to 1 when A devices are present, which takes half as many steps again; 7 is the analog default
set xtrtol=7
save v(out) v(outref) v(in) v(ref) v(out2) v(test_in) v(held) v(a_bot) v(xchannel.xcore.top_b) v(xchannel.xcore.bot_b)

* saved from the first STROBE on
tran 50n 3003.9375u 2060u

* VREF as the tester sees it
meas tran vref_pin_v find v(held) at=2070u

let difference = v(out) - v(outref)
let pins = v(in) - v(ref)

* results of the three step frames, cycles 16 to 56 after each step capture
meas tran d_plus avg difference from=2271.25u to=2283.75u
meas tran d_minus avg difference from=2631.25u to=2643.75u
meas tran d_step avg difference from=2991.25u to=3003.75u
meas tran test_plus avg v(test_in) from=2271.25u to=2283.75u
meas tran test_minus avg v(test_in) from=2631.25u to=2643.75u
echo "d_plus_v = $&d_plus"
echo "d_minus_v = $&d_minus"
echo "d_step_v = $&d_step"
echo "test_plus_v = $&test_plus"
echo "test_minus_v = $&test_minus"

* design ratio: one Ctest unit over the 112 units of Cin in the preamplifier
let ctest_over_cin = 1/112
echo "ctest_over_cin = $&ctest_over_cin"

* the equivalent step at the pins, from the zero capture to the step capture of the third sequence
meas tran pins_zero avg pins from=2825.25u to=2826.25u
meas tran pins_step avg pins from=2985.25u to=2986.25u
let in_step = pins_step - pins_zero
echo "in_step_v = $&in_step"
let d_flat = d_minus
echo "d_flat_v = $&d_flat"

* a sequencer that never ran leaves no capture
meas tran first_capture_s when v(a_bot)=0.5 fall=1

* OUT2 excursion from VREF
meas tran out2_max max v(out2) from=2060.9375u
meas tran out2_min min v(out2) from=2060.9375u
let out2_up = out2_max - vref_pin_v
let out2_down = vref_pin_v - out2_min
let out2_peak = out2_up
if out2_down > out2_up
  let out2_peak = out2_down
end
echo "out2_peak_v = $&out2_peak"

* droop of memory B, which holds the first zero frame with every switch open from cycle 62 after STROBE 2
* until the step frame's read at STROBE 6
let memory_b = v(xchannel.xcore.top_b) - v(xchannel.xcore.bot_b)
meas tran held_start find memory_b at=2125.5375u
meas tran held_end find memory_b at=2266.5375u
let droop_mv = 1000*(held_end - held_start)
let droop_pct = 100*(held_end - held_start)/abs(d_plus)
echo "droop_mv = $&droop_mv"
echo "droop_pct = $&droop_pct"

* curves for the datasheet
let swing2 = v(out2) - vref_pin_v
set wr_singlescale
set wr_vecnames
wrdata testmode.dat difference swing2
.endc
.end
