merframe frames: whole channel from reset through the acquire phase, then 19 frames of 1 mVpp at 1 kHz

.include ../cells/pseudo_resistor.sp
.include ../cells/ota_telescopic.sp
.include ../cells/bias_distribution.sp
.include ../cells/preamp.sp
.include ../cells/second_stage.sp
.include ../cells/sample_hold_cds.sp
.include ../cells/channel.sp
.include include/sequencer_cosim.sp
.include include/channel_bench.sp
.include include/channel_tone.sp
.include include/logic_aggressor.sp

* Timing. The tone starts at zero phase once the acquire phase has ended, so the amplifiers never see a DC
* jump that the high-pass corner would hold for seconds. STROBE follows 5 us later.
.param period=312.5n
.param test_en_level=0
.param release_at=2u
.param acquire_end={(floor(release_at/period) + 131 + acquire_cycles)*period}
.param tone_hz=1k
.param tone_at={acquire_end + 5u}
.param strobe_at={acquire_end + 32*period + period/2}

* Logic beside the channel, from STROBE on, on clock edges that copy CLK's. It stays off through the acquire
* phase, which it would make about four times slower to simulate.
vclk_logic clk_logic_source 0 pulse(0 {vdd} {acquire_end + 32*period} 1n 1n {period/2 - 1n} {period})
rclk_logic clk_logic_source clk_logic 100
xaggressor clk_logic vdd vss logic_aggressor

.control
set num_threads=1

* XSPICE cuts trtol to 1 when A devices are present, which takes half as many steps again; 7 is the analog default
set xtrtol=7
save v(out) v(outref) v(in) v(ref) v(a_bot) v(b_bot) v(vdd) v(out2) v(xchannel.vref) v(acquire)
* saved from 5 us before STROBE to the end of the 19th frame's read (strobe_at + 18 frames + 64 cycles)
tran 50n 2792.96875u 2047.96875u

let difference = v(out) - v(outref)
let pins = v(in) - v(ref)
let bottom_a = v(a_bot)
let bottom_b = v(b_bot)
let supply = v(vdd)
let swing2 = v(out2) - v(xchannel.vref)
let acquire = v(acquire)
set wr_singlescale
set wr_vecnames
wrdata frames.dat difference pins bottom_a bottom_b supply swing2 acquire
.endc
.end
