`timescale 1ns / 1ps

// Self-checking bench of the sequencer driving the channel's real-number model.
// We release reset, let the acquire phase run with TEST_EN already high, and then run normal frames with a
// new DC level at the pins every frame, a test sequence on each memory parity, and STROBEs that come early,
// late or not at all. Each read is checked against the difference of the two captures it joins, and each
// test result against the model's gain times the capacitor ratio.
module tb_channel_model;

`include "channel_harness.svh"

  localparam real TEST_LEVEL_V = 30e-3;

  channel_model model (
    .pins_v(pins_v), .test_v(test_v), .a_bot(a_bot), .b_bot(b_bot), .a_new(a_new), .b_new(b_new),
    .cds_rst(cds_rst), .test_sel(test_sel), .amp_rst(amp_rst), .acquire(acquire),
    .out1_v(out1_v), .out2_v(out2_v), .out_v(out_v)
  );

  int failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  // Captures as the model sees them
  real captured_a, captured_b;
  int captures = 0;
  always @(negedge a_bot) begin captured_a = out2_v; captures++; end
  always @(negedge b_bot) begin captured_b = out2_v; captures++; end

  // STROBE is high for one period from a falling CLK edge
  task automatic pulse_strobe();
    @(negedge clk) strobe = 1'b1;
    @(negedge clk) strobe = 1'b0;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Checks the read in the middle of its valid window against the two memories
  task automatic check_read(input string what);
    real expected;
    wait_cycles(30);
    if (cds_rst || !(a_new || b_new)) begin
      fail({what, ": no read in cycle 30"});
      return;
    end
    expected = a_new ? captured_a - captured_b : captured_b - captured_a;
    expected = model.READ_OFFSET_V + expected;
    if ($abs(out_v - expected) > 1e-6 + 1e-6 * $abs(expected))
      fail($sformatf("%s: OUT - OUTREF %.6f V, captures give %.6f V", what, out_v, expected));
  endtask

  // One normal frame: STROBE at cycle 120, a new pins level after the capture, the read checked
  task automatic normal_frame(input real level, input string what);
    int captures_before;
    captures_before = captures;
    pulse_strobe();
    @(posedge clk);
    if (captures != captures_before + 1) fail({what, ": STROBE did not capture exactly one memory"});
    pins_v = level;
    check_read(what);
    wait_cycles(FRAME - 30 - 10);
  endtask

  logic zero_in_b;

  // A test sequence from its accepting STROBE to the read of the step frame, leaving at cycle 119
  task automatic test_sequence(input string what);
    real result, expected;
    test_v = TEST_LEVEL_V;
    pulse_strobe();
    @(posedge clk);
    zero_in_b = dut.b_is_new;
    wait_cycles(4);
    if (!test_sel) fail({what, ": test_sel is low after the zero frame's capture"});
    wait_cycles(114);
    repeat (3) begin
      pulse_strobe();
      @(posedge clk);
      wait_cycles(30);
      if (!cds_rst) fail({what, ": a read runs while the zero frame is held"});
      if (!test_sel) fail({what, ": test_sel falls while the zero frame is held"});
      wait_cycles(88);
    end
    pulse_strobe();
    @(posedge clk);
    wait_cycles(30);
    result = out_v - model.READ_OFFSET_V;
    expected = model.PREAMP_GAIN * model.STAGE2_GAIN * model.CTEST_OVER_CIN * TEST_LEVEL_V;
    if ($abs(result - expected) > 0.01 * $abs(expected))
      fail($sformatf("%s: test result %.5f V, expected %.5f V", what, result, expected));
    if (zero_in_b == b_new)
      fail({what, ": the step frame was read from the zero frame's memory"});
    wait_cycles(40);
    if (test_sel) fail({what, ": test_sel still high after the step frame's read"});
    wait_cycles(48);
  endtask

  logic first_zero_in_b;
  int captures_before;

  initial begin
    // reset and acquire phases, with TEST_EN high throughout so that it is refused there
    test_en = 1'b1;
    #(10 * PERIOD_NS);
    @(negedge clk) rst_n = 1'b1;
    wait_cycles(4);
    if (!amp_rst) fail("amp_rst is low right after release");
    wait (!amp_rst);
    captures = 0;
    @(negedge clk);
    @(negedge clk);
    if (!acquire) fail("no acquire phase after amp_rst");
    fork
      begin : acquire_watch
        forever begin
          @(posedge clk);
          if (test_sel) fail("test_sel rises during the acquire phase");
          if (captures != 0) fail("a capture without STROBE during the acquire phase");
        end
      end
      wait (!acquire);
    join_any
    disable acquire_watch;

    // The first STROBE after the acquire phase runs a normal frame, and the second one starts the test
    wait_cycles(FRAME);
    normal_frame(0.0, "first frame after the acquire phase");
    if (test_sel) fail("TEST_EN accepted in the frame right after the acquire phase");
    test_sequence("test sequence, first parity");
    first_zero_in_b = zero_in_b;
    test_en = 1'b0;
    test_v = 0.0;

    // normal frames with a new level each frame
    normal_frame(2e-4, "normal frame 1");
    normal_frame(-1e-4, "normal frame 2");

    // an early STROBE at cycle 100 is ignored
    pulse_strobe();
    @(posedge clk);
    pins_v = 3e-4;
    check_read("frame with an early STROBE");
    wait_cycles(68);
    captures_before = captures;
    pulse_strobe();
    wait_cycles(4);
    if (captures != captures_before) fail("an early STROBE captured");
    wait_cycles(15);
    normal_frame(0.0, "frame after an early STROBE");

    // a late STROBE: the frame waits at cycle 127 with nothing captured or read
    wait_cycles(60);
    captures_before = captures;
    if (captures != captures_before) fail("a capture while waiting for a late STROBE");
    if (!cds_rst) fail("a read while waiting for a late STROBE");
    normal_frame(-2e-4, "frame after a late STROBE");

    // a missing STROBE: one memory holds and the other tracks, and nothing is read
    captures_before = captures;
    wait_cycles(2 * FRAME);
    if (captures != captures_before) fail("a capture without STROBE");
    if (a_bot == b_bot) fail("without STROBE one memory must hold while the other tracks");
    if (!cds_rst) fail("a read without STROBE");
    normal_frame(1e-4, "frame after a missing STROBE");

    // The second test sequence keeps its zero frame in the other memory. The pins stay still for two
    // frames before it, so that the zero frame is settled.
    normal_frame(0.0, "normal frame 3");
    normal_frame(0.0, "normal frame 4");
    if (dut.b_is_new != first_zero_in_b) normal_frame(0.0, "normal frame 5");
    test_en = 1'b1;
    test_sequence("test sequence, second parity");
    test_en = 1'b0;

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
