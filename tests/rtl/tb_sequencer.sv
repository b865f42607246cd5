`timescale 1ns/1ps

// Self-checking testbench for the sequencer
module tb_sequencer;

  localparam realtime PERIOD    = 312.5;
  localparam realtime HALF      = PERIOD / 2.0;
  localparam realtime TOLERANCE = 0.001;
  localparam int      OUTPUTS   = 15;

  // Startup edges after release: amp_rst falls on edge 128, acquire half a period after edge 6528
  localparam int AMP_RESET_END = 128;
  localparam int SERVO_HOLD_END = AMP_RESET_END + 64;
  localparam int ACQUIRE_END   = AMP_RESET_END + 6400;

  // Output bit positions
  localparam int A_BOT = 0, A_TRACK = 1, A_RST = 2, A_NEW = 3, A_OLD = 4;
  localparam int B_BOT = 5;
  localparam int BOT = 0, TRACK = 1, RST = 2, NEW = 3, OLD = 4;
  localparam int CDS_RST = 10, TEST_SEL = 11, AMP_RST = 12, ACQUIRE = 13, SERVO_HOLD = 14;

  logic clk = 1'b0;
  logic strobe = 1'b0;
  logic test_en = 1'b0;
  logic rst_n = 1'b1;

  logic a_bot, a_track, a_rst, a_new, a_old;
  logic b_bot, b_track, b_rst, b_new, b_old;
  logic cds_rst, test_sel, amp_rst, acquire, servo_hold;
  logic [OUTPUTS-1:0] outs;

  sequencer dut (.*);

  assign outs = {servo_hold, acquire, amp_rst, test_sel, cds_rst, b_old, b_new, b_rst, b_track, b_bot,
                 a_old, a_new, a_rst, a_track, a_bot};

  always #(HALF) clk = ~clk;

  // Bookkeeping
  string   names [OUTPUTS];
  bit      falling_edge_output [OUTPUTS];
  realtime last_rise [OUTPUTS];
  realtime last_fall [OUTPUTS];
  realtime last_change [OUTPUTS];
  int      rises [OUTPUTS];
  realtime rising_time, falling_time;
  logic [OUTPUTS-1:0] previous;
  logic [OUTPUTS-1:0] ever_unknown = '0;
  bit      reset_seen = 0;
  bit      known_required = 0;
  int      errors = 0;
  int      passed = 0;
  int      failed = 0;
  int      case_errors;
  string   case_name;

  int pair_first [$];
  int pair_second [$];

  initial begin
    names = '{"a_bot", "a_track", "a_rst", "a_new", "a_old", "b_bot", "b_track", "b_rst", "b_new",
              "b_old", "cds_rst", "test_sel", "amp_rst", "acquire", "servo_hold"};
    for (int i = 0; i < OUTPUTS; i++) begin
      falling_edge_output[i] = (i == A_RST || i == A_RST + 5 || i == CDS_RST || i == ACQUIRE);
      last_rise[i]   = -1.0e9;
      last_fall[i]   = -1.0e9;
      last_change[i] = -1.0e9;
    end

    // Switches that must never be closed together, with half a period between them
    for (int base = 0; base <= 5; base += 5) begin
      add_pair(base + TRACK, base + NEW);
      add_pair(base + TRACK, base + OLD);
      add_pair(base + TRACK, base + RST);
      add_pair(base + NEW, base + RST);
      add_pair(base + OLD, base + RST);
      add_pair(base + NEW, base + OLD);
      add_pair(base + BOT, base + NEW);
      add_pair(base + BOT, base + OLD);
      add_pair(CDS_RST, base + NEW);
      add_pair(CDS_RST, base + OLD);
    end
    add_pair(A_NEW, B_BOT + NEW);
    add_pair(A_OLD, B_BOT + OLD);
    add_pair(AMP_RST, ACQUIRE);
  end

  function automatic void add_pair(input int first, input int second);
    pair_first.push_back(first);
    pair_second.push_back(second);
  endfunction

  task automatic fail(input string message);
    errors++;
    if (errors <= 40)
      $display("FAIL [%s] t=%0.3f ns: %s", case_name, $realtime, message);
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) fail(message);
  endtask

  function automatic bit near(input realtime a, input realtime b);
    return (a - b < TOLERANCE) && (b - a < TOLERANCE);
  endfunction

  task automatic check_time(input realtime seen, input realtime wanted, input string what);
    if (!near(seen, wanted))
      fail($sformatf("%s at %0.3f ns, expected %0.3f ns", what, seen, wanted));
  endtask

  // Reference model of the frame table
  int      model_edge = 0;
  int      model_sync = 0;
  bit      model_run = 0;
  int      model_cycle;
  bit      model_x_is_b;
  bit      model_testing;
  int      model_test_frame;
  int      model_strobes_after;
  int      model_strobes_needed;
  int      model_active_edges;
  realtime model_frame_time;
  realtime model_release_time;
  int      model_release_edge;
  int      model_frame_edge;
  logic [OUTPUTS-1:0] expected;

  function automatic logic [OUTPUTS-1:0] reset_outputs();
    logic [OUTPUTS-1:0] value = '0;
    value[A_BOT] = 1; value[A_RST] = 1;
    value[B_BOT] = 1; value[B_BOT + RST] = 1;
    value[CDS_RST] = 1; value[AMP_RST] = 1; value[SERVO_HOLD] = 1;
    return value;
  endfunction

  function automatic bit model_holding();
    return model_testing && model_test_frame >= 1 && model_test_frame <= 3;
  endfunction

  task automatic model_reset();
    model_sync           = 0;
    model_run            = 0;
    model_cycle          = 60;
    model_x_is_b         = 1;
    model_testing        = 0;
    model_test_frame     = 0;
    model_strobes_after  = 0;
    model_strobes_needed = 2;
    model_active_edges   = 0;
    expected             = reset_outputs();
  endtask

  task automatic model_rising_outputs();
    int x = model_x_is_b ? 5 : 0;
    int y = model_x_is_b ? 0 : 5;
    int k = model_cycle;
    for (int i = 0; i < 5; i++)
      if (i != RST) begin
        expected[x + i] = 0;
        expected[y + i] = 0;
      end
    if (model_holding()) begin
      expected[y + BOT]   = 1;
      expected[y + TRACK] = 1;
    end else begin
      expected[x + TRACK] = (k == 0);
      expected[x + NEW]   = (k >= 2 && k <= 59);
      expected[y + OLD]   = (k >= 2 && k <= 59);
      expected[y + BOT]   = (k >= 61);
      expected[y + TRACK] = (k >= 63);
    end
    expected[TEST_SEL] = model_testing && (model_test_frame == 0 ? k >= 2 :
                                           model_test_frame == 4 ? k <= 59 : 1'b1);
    expected[AMP_RST] = (model_active_edges < AMP_RESET_END);
    expected[SERVO_HOLD] = (model_active_edges < SERVO_HOLD_END);
  endtask

  task automatic model_falling_outputs();
    int x = model_x_is_b ? 5 : 0;
    int y = model_x_is_b ? 0 : 5;
    int k = model_cycle;
    expected[x + RST] = 0;
    expected[y + RST] = !model_holding() && (k == 60 || k == 61);
    expected[CDS_RST] = model_holding() || !(k >= 1 && k <= 59);
    expected[ACQUIRE] = model_active_edges >= AMP_RESET_END && model_active_edges < ACQUIRE_END;
  endtask

  always @(negedge rst_n) begin
    model_reset();
    reset_seen = 1;
  end

  always @(posedge clk) begin
    bit accepted, swap, acquire_done;
    model_edge++;
    if (!rst_n) begin
      model_reset();
    end else if (model_sync < 2) begin
      model_sync++;
      model_run = (model_sync == 2);
      if (model_run) begin
        model_release_time = $realtime;
        model_release_edge = model_edge;
        model_frame_edge   = model_edge - 60;
      end
    end else begin
      acquire_done = (model_active_edges >= ACQUIRE_END);
      model_active_edges++;
      accepted = strobe && (model_cycle + 1 >= 120);
      if (accepted) begin
        swap = 1;
        if (model_testing) begin
          model_test_frame++;
          swap = !(model_test_frame >= 1 && model_test_frame <= 3);
          if (model_test_frame == 5) begin
            model_testing        = 0;
            model_strobes_after  = 0;
            model_strobes_needed = 4;
          end
        end else begin
          if (acquire_done) model_strobes_after++;
          if (test_en && model_strobes_after >= model_strobes_needed) begin
            model_testing    = 1;
            model_test_frame = 0;
          end
        end
        if (swap) model_x_is_b = !model_x_is_b;
        model_cycle      = 0;
        model_frame_time = $realtime;
        model_frame_edge = model_edge;
      end else begin
        model_cycle++;
      end
      model_rising_outputs();
    end
  end

  always @(negedge clk)
    if (rst_n && model_run) model_falling_outputs();

  // Compare with the model after every edge
  task automatic compare(input string where);
    if (!reset_seen) return;
    for (int i = 0; i < OUTPUTS; i++)
      if (outs[i] !== expected[i])
        fail($sformatf("%s is %b, model %b (%s, cycle %0d)", names[i], outs[i], expected[i],
                       where, model_cycle));
  endtask

  always @(posedge clk) begin
    rising_time = $realtime;
    #1 compare("after rising edge");
  end

  always @(negedge clk) begin
    falling_time = $realtime;
    #1 compare("after falling edge");
  end

  always @(negedge rst_n) #1 compare("after reset assertion");

  // Outputs must be known from the first edge after RST_N first falls
  always @(clk) if (reset_seen) known_required = 1;

  always @(posedge clk) #1
    if (known_required)
      for (int i = 0; i < OUTPUTS; i++)
        if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
          ever_unknown[i] = 1;
          fail($sformatf("%s is unknown at an edge", names[i]));
        end

  // Unknowns, edges, glitches and non-overlap
  always @(outs) begin
    realtime now;
    now = $realtime;
    for (int i = 0; i < OUTPUTS; i++) begin
      if (known_required && (outs[i] !== 1'b0 && outs[i] !== 1'b1)) begin
        ever_unknown[i] = 1;
        fail($sformatf("%s is unknown", names[i]));
      end
      if (outs[i] !== previous[i] && reset_seen && rst_n) begin
        if (near(last_change[i], now))
          fail($sformatf("%s changed twice in one instant", names[i]));
        if (!near(now, falling_edge_output[i] ? falling_time : rising_time))
          fail($sformatf("%s changed away from its own clock edge", names[i]));
        if (outs[i] === 1'b1)
          foreach (pair_first[p]) begin
            int other;
            other = (pair_first[p] == i) ? pair_second[p] :
                    (pair_second[p] == i) ? pair_first[p] : -1;
            if (other >= 0) begin
              if (outs[other] !== 1'b0)
                fail($sformatf("%s rose while %s is closed", names[i], names[other]));
              else if (now - last_fall[other] < HALF - TOLERANCE)
                fail($sformatf("%s rose %0.3f ns after %s fell", names[i],
                               now - last_fall[other], names[other]));
            end
          end
      end
      if (outs[i] !== previous[i]) begin
        last_change[i] = now;
        if (outs[i] === 1'b1) rises[i]++;
        if (outs[i] === 1'b1) last_rise[i] = now;
        if (outs[i] === 1'b0) last_fall[i] = now;
      end
    end
    previous = outs;
  end

  // Stimulus helpers
  task automatic begin_case(input string name);
    case_name   = name;
    case_errors = errors;
  endtask

  task automatic end_case();
    if (errors == case_errors) begin
      passed++;
      $display("PASS %s", case_name);
    end else begin
      failed++;
      $display("FAIL %s (%0d errors)", case_name, errors - case_errors);
    end
  endtask

  task automatic next_edge();
    @(posedge clk);
    #2;
  endtask

  task automatic cycles(input int count);
    repeat (count) next_edge();
  endtask

  // STROBE sampled at edge `cycle` of the running frame, driven on falling edges
  task automatic strobe_at(input int cycle);
    int target = model_frame_edge + cycle;
    int guard = 0;
    while (model_edge < target - 1 && guard < 100000) begin
      next_edge();
      guard++;
    end
    check(model_edge == target - 1, $sformatf("STROBE for cycle %0d requested too late", cycle));
    @(negedge clk) strobe = 1'b1;
    @(negedge clk) strobe = 1'b0;
  endtask

  // Assert RST_N away from any edge, release it later, also off an edge
  task automatic pulse_reset();
    @(posedge clk) #40 rst_n = 1'b0;
    cycles(3);
    #100 rst_n = 1'b1;
    cycles(3);
  endtask

  function automatic int memory(input bit is_b);
    return is_b ? 5 : 0;
  endfunction

  // Phase times of one frame, called once the frame is past cycle 63
  task automatic check_frame(input realtime t0, input bit x_is_b);
    int x = memory(x_is_b);
    int y = memory(!x_is_b);
    check_time(last_fall[x + BOT], t0, {names[x + BOT], " fell"});
    check_time(last_fall[x + TRACK], t0 + PERIOD, {names[x + TRACK], " fell"});
    check_time(last_fall[CDS_RST], t0 + 1.5 * PERIOD, "cds_rst fell");
    check_time(last_rise[x + NEW], t0 + 2 * PERIOD, {names[x + NEW], " rose"});
    check_time(last_rise[y + OLD], t0 + 2 * PERIOD, {names[y + OLD], " rose"});
    check_time(last_fall[x + NEW], t0 + 60 * PERIOD, {names[x + NEW], " fell"});
    check_time(last_fall[y + OLD], t0 + 60 * PERIOD, {names[y + OLD], " fell"});
    check_time(last_rise[CDS_RST], t0 + 60.5 * PERIOD, "cds_rst rose");
    check_time(last_rise[y + RST], t0 + 60.5 * PERIOD, {names[y + RST], " rose"});
    check_time(last_fall[y + RST], t0 + 62.5 * PERIOD, {names[y + RST], " fell"});
    check_time(last_rise[y + BOT], t0 + 61 * PERIOD, {names[y + BOT], " rose"});
    check_time(last_rise[y + TRACK], t0 + 63 * PERIOD, {names[y + TRACK], " rose"});
    check(outs[x + BOT] == 0 && outs[x + TRACK] == 0 && outs[x + RST] == 0, "new memory not holding");
    check(outs[y + BOT] == 1 && outs[y + TRACK] == 1, "old memory not tracking");
  endtask

  // One checked normal frame, returning the memory captured
  task automatic normal_frame(output bit captured_b);
    realtime t0;
    int elapsed = model_edge - model_frame_edge;
    strobe_at(elapsed + 2 > 128 ? elapsed + 2 : 128);
    t0 = model_frame_time;
    captured_b = model_x_is_b;
    cycles(70);
    check_frame(t0, captured_b);
    check(outs[TEST_SEL] == 0, "test_sel high in a normal frame");
  endtask

  // One test sequence from the accepting STROBE to the end of its result frame
  task automatic test_sequence(input bit zero_in_b, input bit drop_test_en);
    realtime t0, t4;
    int z = memory(zero_in_b);
    int w = memory(!zero_in_b);
    realtime previous_return = last_fall[TEST_SEL];
    strobe_at(128);
    t0 = model_frame_time;
    check(t0 - previous_return >= 4 * 128 * PERIOD, "zero frame less than four frames after Ctest returned");
    if (drop_test_en) test_en = 1'b0;
    cycles(70);
    check(model_testing, "sequence not started");
    check(model_x_is_b == zero_in_b, "zero frame in the wrong memory");
    check_frame(t0, zero_in_b);
    check_time(last_rise[TEST_SEL], t0 + 2 * PERIOD, "test_sel rose");

    // Hold frames, with one early and one late STROBE
    for (int frame = 1; frame <= 3; frame++) begin
      if (frame == 2) strobe_at(100);
      if (drop_test_en) test_en = frame[0];
      strobe_at(frame == 2 ? 190 : 128);
      cycles(70);
      check(outs[TEST_SEL] == 1, "test_sel dropped in a hold frame");
      for (int i = 0; i < 5; i++)
        check(outs[z + i] == 0, {names[z + i], " moved while the zero frame holds"});
      check(outs[w + BOT] == 1 && outs[w + TRACK] == 1, "step memory not tracking");
      check(outs[CDS_RST] == 1, "CDS amplifier out of reset in a hold frame");
    end
    check(last_rise[z + BOT] < t0 && last_rise[z + TRACK] < t0 && last_rise[z + RST] < t0,
          "zero-frame memory reset or tracked during the hold");
    check_time(last_rise[w + BOT], t0 + 61 * PERIOD, "step memory bottom plate rose");
    check_time(last_rise[w + TRACK], t0 + 63 * PERIOD, "step memory track rose");
    check_time(last_rise[CDS_RST], t0 + 60.5 * PERIOD, "cds_rst rose");

    // Result frame
    strobe_at(128);
    t4 = model_frame_time;
    cycles(70);
    check(model_test_frame == 4, "result frame not the fourth after the accepting STROBE");
    check_frame(t4, !zero_in_b);
    check_time(last_fall[TEST_SEL], t4 + 60 * PERIOD, "test_sel fell");
    check_time(last_rise[TEST_SEL], t0 + 2 * PERIOD, "test_sel rose again");
  endtask

  // Acquire phase of the last release
  function automatic int acquire_end_edge();
    return model_release_edge + ACQUIRE_END;
  endfunction

  task automatic strobe_on_edge(input int target_edge);
    strobe_at(target_edge - model_frame_edge);
  endtask

  // Frames at 128 cycles until one or two are left in the acquire phase, each refusing TEST_EN
  task automatic frames_through_acquire();
    bit captured;
    while (model_frame_edge + 256 < acquire_end_edge()) begin
      normal_frame(captured);
      if (model_active_edges > AMP_RESET_END)
        check(acquire == 1, "acquire low inside the acquire phase");
      check(!model_testing && test_sel == 0, "TEST_EN accepted during the acquire phase");
    end
  endtask

  task automatic check_acquire_times(input int rises_before);
    check_time(last_rise[ACQUIRE], model_release_time + (AMP_RESET_END + 0.5) * PERIOD, "acquire rose");
    check_time(last_fall[ACQUIRE], model_release_time + (ACQUIRE_END + 0.5) * PERIOD, "acquire fell");
    check(rises[ACQUIRE] - rises_before == 1, "acquire rose more than once after a release");
    check(acquire == 0 && amp_rst == 0, "acquire or amp_rst high after the acquire phase");
  endtask

  // Cases
  initial begin
    bit captured, first;
    int rises_before;
    realtime t0;
    string dump_file;

    if ($value$plusargs("vcd=%s", dump_file)) begin
      $dumpfile(dump_file);
      $dumpvars(0, tb_sequencer);
    end
    previous = outs;
    cycles(3);

    begin_case("reset");
    test_en = 1'b1;
    strobe = 1'b1;
    @(posedge clk) #40 rst_n = 1'b0;
    #1 check(outs === reset_outputs(), "outputs not at their reset state right after RST_N fell");
    cycles(4);
    strobe = 1'b0;
    test_en = 1'b0;
    #100 rst_n = 1'b1;
    cycles(2);
    check(outs === reset_outputs(), "outputs left reset before the synchroniser released");
    cycles(1);
    check(a_rst && a_bot && !a_track && !b_bot, "memory A not in its first reset");
    cycles(3);
    check(a_track && a_bot && !a_rst, "memory A not tracking after its reset");
    cycles(100);
    check(amp_rst == 1 && acquire == 0, "amp_rst released early");
    cycles(40);
    check(amp_rst == 0, "amp_rst not released one frame after reset");
    check(acquire == 1, "acquire phase not started after amp_rst");
    check_time(last_fall[AMP_RST], model_release_time + 128 * PERIOD, "amp_rst fell");
    check(servo_hold == 1, "servo_hold fell with amp_rst");
    cycles(64);
    check(servo_hold == 0, "servo_hold still high 64 cycles after amp_rst");
    check_time(last_fall[SERVO_HOLD], model_release_time + SERVO_HOLD_END * PERIOD, "servo_hold fell");
    end_case();

    begin_case("normal frames");
    for (int frame = 0; frame < 4; frame++) begin
      normal_frame(captured);
      if (frame == 0) first = captured;
      check(captured == (first ^ frame[0]), "memories did not swap");
    end
    end_case();

    begin_case("early strobe");
    strobe_at(100);
    strobe_at(119);
    cycles(2);
    check(model_cycle == 121, "early STROBE restarted the frame");
    check(last_fall[A_BOT] < model_frame_time + TOLERANCE && last_fall[B_BOT] < model_frame_time + TOLERANCE,
          "early STROBE captured a memory");
    t0 = model_frame_time;
    captured = model_x_is_b;
    strobe_at(128);
    check(model_x_is_b == !captured, "STROBE after the early ones not accepted");
    t0 = model_frame_time;
    cycles(70);
    check_frame(t0, !captured);
    end_case();

    begin_case("earliest strobe at cycle 120");
    strobe_at(120);
    check(model_cycle == 0, "STROBE at cycle 120 not accepted");
    t0 = model_frame_time;
    captured = model_x_is_b;
    cycles(70);
    check_frame(t0, captured);
    end_case();

    begin_case("missing strobe");
    cycles(128 - 70 + 1);
    for (int i = 0; i < 300; i++) begin
      @(posedge clk) #2;
      check(outs[memory(captured) + BOT] == 0 && outs[memory(captured) + TRACK] == 0,
            "new memory not holding while waiting");
      check(outs[memory(!captured) + BOT] == 1 && outs[memory(!captured) + TRACK] == 1,
            "old memory not tracking while waiting");
      check(outs[CDS_RST] == 1 && !a_new && !a_old && !b_new && !b_old && !a_rst && !b_rst,
            "read or reset while waiting");
    end
    for (int i = 0; i < OUTPUTS; i++)
      check(last_change[i] < t0 + 64 * PERIOD, {names[i], " moved while waiting"});
    end_case();

    begin_case("late strobe");
    strobe_at(500);
    t0 = model_frame_time;
    check(model_x_is_b == !captured, "late STROBE did not capture the tracking memory");
    cycles(70);
    check_frame(t0, !captured);
    strobe_at(131);
    t0 = model_frame_time;
    cycles(70);
    check_frame(t0, captured);
    end_case();

    // The frames above ran inside the acquire phase of the first release
    begin_case("acquire phase after reset");
    test_en = 1'b1;
    check(rises[ACQUIRE] == 1, "acquire rose more than once");
    check_time(last_rise[ACQUIRE], model_release_time + (AMP_RESET_END + 0.5) * PERIOD, "acquire rose");
    frames_through_acquire();
    check(acquire == 1, "acquire phase ended early");
    end_case();

    // STROBE on the last edge of the acquire phase, then one on the next frame, both refused
    begin_case("TEST_EN at the end of the acquire phase");
    strobe_on_edge(acquire_end_edge());
    check(!model_testing && test_sel == 0, "TEST_EN accepted on the last edge of the acquire phase");
    cycles(2);
    check_acquire_times(0);
    normal_frame(captured);
    check(!model_testing && test_sel == 0, "TEST_EN accepted in the frame after the acquire phase");
    end_case();

    begin_case("test sequence, zero frame in the first parity");
    first = !model_x_is_b;
    test_sequence(first, 1'b0);
    end_case();

    begin_case("test mode exit and lockout");
    for (int frame = 5; frame <= 8; frame++) begin
      normal_frame(captured);
      check(!model_testing && test_sel == 0, "new test accepted inside the lockout");
      if (frame == 5) check(captured == first, "exit frame did not capture the zero-frame memory");
    end
    test_sequence(first, 1'b1);
    end_case();

    begin_case("test sequence, zero frame in the other parity");
    test_en = 1'b0;
    for (int frame = 5; frame <= 9; frame++) normal_frame(captured);
    test_en = 1'b1;
    test_sequence(!first, 1'b0);
    test_en = 1'b0;
    normal_frame(captured);
    check(captured == !first, "exit frame did not capture the zero-frame memory");
    end_case();

    begin_case("reset during a test sequence");
    for (int frame = 6; frame <= 9; frame++) normal_frame(captured);
    test_en = 1'b1;
    strobe_at(128);
    check(model_testing, "sequence not started");
    strobe_at(128);
    cycles(30);
    pulse_reset();
    cycles(5);
    check(test_sel == 0 && amp_rst == 1 && acquire == 0, "reset did not end the test sequence");
    test_en = 1'b0;
    for (int frame = 0; frame < 3; frame++) normal_frame(captured);
    check(acquire == 1, "acquire phase not started again");
    end_case();

    // RST_N inside the acquire phase clears it at once and starts a whole one after release
    begin_case("RST_N during the acquire phase");
    test_en = 1'b1;
    @(posedge clk) #40 rst_n = 1'b0;
    #1 check(acquire == 0 && amp_rst == 1, "RST_N did not end the acquire phase");
    cycles(3);
    #100 rst_n = 1'b1;
    cycles(3);
    rises_before = rises[ACQUIRE];
    frames_through_acquire();
    end_case();

    // STROBE on the first edge after acquire fell refused, the one a frame later accepted
    begin_case("TEST_EN one frame after the acquire phase");
    strobe_on_edge(acquire_end_edge() + 1);
    check(!model_testing && test_sel == 0, "TEST_EN accepted just after the acquire phase");
    check_acquire_times(rises_before);
    test_sequence(!model_x_is_b, 1'b0);
    end_case();

    $display("unknown_outputs = %0d", $countones(ever_unknown));
    $display("failures = %0d", errors);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0 || errors != 0) $fatal(1, "sequencer testbench failed");
    $finish;
  end

  // Hard stop for a hung run
  initial begin
    #50ms;
    $display("timeout");
    $fatal(1, "sequencer testbench timed out");
  end

endmodule
