* Supply, electrodes, logic inputs and the sequencer of the whole-channel benches
* The deck that includes this sets period, strobe_at, test_en_level and release_at.

* the sequencer's acquire phase in CLK periods; the decks time STROBE and the tones after it
.param acquire_cycles=6400

* supply
vsupply supply 0 {vdd}
rsupply supply supply_l 1
lsupply supply_l vdd 1n
vground vss 0 0

* bias
iibias 0 ibias 1u

* electrode: Rs in series with Cdl, which Rct shunts
.subckt electrode tissue pin
rs tissue contact 10k
cdl contact pin 1n
rct contact pin 100meg
.ends electrode

* logic inputs
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {period/2 - 1n} {period})
rclk clk_source clk 100
vstrobe strobe_source 0 pulse(0 {vdd} {strobe_at} 1n 1n {period - 1n} {128*period})
rstrobe strobe_source strobe 100
vtest_en test_en_source 0 {test_en_level}
rtest_en test_en_source test_en 100
vrst rst_source 0 pwl(0 0 {release_at} 0 {release_at + 1n} {vdd})
rrst rst_source rst_n 100

xsequencer clk strobe test_en rst_n a_bot a_track a_rst a_new a_old b_bot b_track b_rst b_new b_old
+ cds_rst test_sel amp_rst servo_hold acquire vdd vss sequencer_cosim

* pin loads: the array's column lines on OUT and OUTREF, a probe on OUT2
cload_out out vss 2p
cload_outref outref vss 2p
cload_out2 out2 vss 1p
