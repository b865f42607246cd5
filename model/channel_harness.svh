// Clock, pins and sequencer shared by the benches around the channel's model

  localparam real PERIOD_NS = 312.5;
  localparam int FRAME = 128;

  logic clk = 1'b0;
  logic strobe = 1'b0;
  logic test_en = 1'b0;
  logic rst_n = 1'b0;
  logic a_bot, a_track, a_rst, a_new, a_old, b_bot, b_track, b_rst, b_new, b_old, cds_rst, test_sel, amp_rst;
  logic servo_hold, acquire;

  real pins_v = 0.0;
  real test_v = 0.0;
  real out1_v, out2_v, out_v;

  sequencer dut (.*);

  always #(PERIOD_NS / 2) clk = !clk;
