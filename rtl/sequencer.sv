`timescale 1ns/1ps

// Switch phases of the double-memory sample-and-hold and its CDS read, one frame per accepted STROBE.
// A saturating cycle counter restarts at every accepted STROBE, and each phase is decoded from the next
// state into a register of its own, with the phases that hand a node over on opposite CLK edges.
// In test mode the memory captured at the accepting STROBE holds the zero frame for three more STROBEs
// while the other one tracks, and the step is captured at the fourth. After RST_N a free-running startup
// count holds the amplifiers in reset for one frame and then runs their servos' acquire phase.

module sequencer (
  input  logic clk,
  input  logic strobe,
  input  logic test_en,
  input  logic rst_n,
  output logic a_bot,
  output logic a_track,
  output logic a_rst,
  output logic a_new,
  output logic a_old,
  output logic b_bot,
  output logic b_track,
  output logic b_rst,
  output logic b_new,
  output logic b_old,
  output logic cds_rst,
  output logic test_sel,
  output logic amp_rst,
  output logic servo_hold,
  output logic acquire
);

  localparam logic [6:0] LAST_CYCLE      = 7'd127;
  localparam logic [6:0] EARLIEST_STROBE = 7'd120;
  localparam logic [6:0] READ_START      = 7'd2;
  localparam logic [6:0] READ_END        = 7'd59;
  localparam logic [6:0] RESET_START     = 7'd60;
  localparam logic [6:0] BOTTOM_START    = 7'd61;
  localparam logic [6:0] TRACK_START     = 7'd63;

  // After release the old memory (A) starts at its own reset, as if at cycle 60 of a frame
  localparam logic [6:0] CYCLE_AFTER_RESET = 7'd60;

  // Startup count after release. amp_rst falls at count 128, one frame, and acquire follows half a period
  // later for 6400 cycles (50 frames, 2 ms) whether STROBE comes or not. servo_hold keeps the servos'
  // integrators on their reset levels for 64 cycles (20 us) after amp_rst, while the release settles.
  // Every whole-channel bench runs through the acquire phase, which costs about 20 minutes of CPU at
  // 0.6 s per simulated microsecond, so the count is a bench-time figure as well as a servo one.
  localparam logic [12:0] AMP_RESET_END  = 13'd128;
  localparam logic [12:0] SERVO_HOLD_END = AMP_RESET_END + 13'd64;
  localparam logic [12:0] ACQUIRE_CYCLES = 13'd6400;
  localparam logic [12:0] ACQUIRE_END    = AMP_RESET_END + ACQUIRE_CYCLES;

  // STROBEs after the acquire phase that must pass before TEST_EN is accepted. The first one counts only
  // if acquire fell before it, so one whole frame runs after the acquire phase. After a sequence the count
  // starts at the STROBE after the result frame, so Ctest sits on VREF for four frames or more.
  localparam logic [2:0] HOLDOFF_AFTER_RESET = 3'd1;
  localparam logic [2:0] HOLDOFF_AFTER_TEST  = 3'd3;

  // Reset synchronizer
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};

  assign run_n = release_sync[1];

  // Frame state
  logic [6:0] cycle, cycle_next;
  logic       b_is_new, b_is_new_next;
  logic       testing, testing_next;
  logic [2:0] test_frame, test_frame_next;
  logic [2:0] holdoff, holdoff_next;
  logic [12:0] startup_count, startup_count_next;
  logic       acquired;
  logic       accept;
  logic       holding, holding_next;
  logic       read_next;

  assign acquired           = (startup_count == ACQUIRE_END);
  assign startup_count_next = acquired ? startup_count : startup_count + 13'd1;

  always_comb begin
    accept          = strobe && (cycle >= EARLIEST_STROBE - 7'd1);
    cycle_next      = (cycle == LAST_CYCLE) ? cycle : cycle + 7'd1;
    b_is_new_next   = b_is_new;
    testing_next    = testing;
    test_frame_next = test_frame;
    holdoff_next    = holdoff;

    if (accept) begin
      cycle_next = 7'd0;

      if (testing) begin
        test_frame_next = test_frame + 3'd1;
        if (test_frame == 3'd4) begin
          testing_next = 1'b0;
          holdoff_next = HOLDOFF_AFTER_TEST;
        end
      end else if (holdoff == 3'd0 && test_en) begin
        testing_next    = 1'b1;
        test_frame_next = 3'd0;
      end else if (holdoff != 3'd0 && acquired) begin
        holdoff_next = holdoff - 3'd1;
      end

      // The zero-frame memory keeps its sample through test frames 1 to 3
      if (!(testing && test_frame <= 3'd2))
        b_is_new_next = !b_is_new;
    end
  end

  assign holding      = testing && test_frame >= 3'd1 && test_frame <= 3'd3;
  assign holding_next = testing_next && test_frame_next >= 3'd1 && test_frame_next <= 3'd3;
  assign read_next    = !holding_next && cycle_next >= READ_START && cycle_next <= READ_END;

  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      cycle      <= CYCLE_AFTER_RESET;
      b_is_new   <= 1'b1;
      testing    <= 1'b0;
      test_frame <= 3'd0;
      holdoff    <= HOLDOFF_AFTER_RESET;
    end else begin
      cycle      <= cycle_next;
      b_is_new   <= b_is_new_next;
      testing    <= testing_next;
      test_frame <= test_frame_next;
      holdoff    <= holdoff_next;
    end

  // Amplifier reset after release
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      startup_count <= 13'd0;
      amp_rst       <= 1'b1;
      servo_hold    <= 1'b1;
    end else begin
      startup_count <= startup_count_next;
      amp_rst       <= (startup_count_next < AMP_RESET_END);
      servo_hold    <= (startup_count_next < SERVO_HOLD_END);
    end

  // Rising-edge phases
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) begin
      a_bot    <= 1'b1;
      a_track  <= 1'b0;
      a_new    <= 1'b0;
      a_old    <= 1'b0;
      b_bot    <= 1'b1;
      b_track  <= 1'b0;
      b_new    <= 1'b0;
      b_old    <= 1'b0;
      test_sel <= 1'b0;
    end else begin
      a_bot    <= b_is_new_next && (holding_next || cycle_next >= BOTTOM_START);
      a_track  <= b_is_new_next ? (holding_next || cycle_next >= TRACK_START)
                                : (!holding_next && cycle_next == 7'd0);
      a_new    <= !b_is_new_next && read_next;
      a_old    <=  b_is_new_next && read_next;
      b_bot    <= !b_is_new_next && (holding_next || cycle_next >= BOTTOM_START);
      b_track  <= !b_is_new_next ? (holding_next || cycle_next >= TRACK_START)
                                 : (!holding_next && cycle_next == 7'd0);
      b_new    <=  b_is_new_next && read_next;
      b_old    <= !b_is_new_next && read_next;
      test_sel <= testing_next && (test_frame_next == 3'd0 ? cycle_next >= READ_START
                                 : test_frame_next == 3'd4 ? cycle_next <= READ_END
                                 : 1'b1);
    end

  // Falling-edge phases, half a period after the rising-edge phases they follow
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) begin
      a_rst   <= 1'b1;
      b_rst   <= 1'b1;
      cds_rst <= 1'b1;
    end else begin
      a_rst   <=  b_is_new && !holding && (cycle == RESET_START || cycle == RESET_START + 7'd1);
      b_rst   <= !b_is_new && !holding && (cycle == RESET_START || cycle == RESET_START + 7'd1);
      cds_rst <= holding || cycle < READ_START - 7'd1 || cycle > READ_END;
    end

  // Servo acquire phase, taking over from amp_rst half a period after it falls
  always_ff @(negedge clk or negedge run_n)
    if (!run_n) acquire <= 1'b0;
    else        acquire <= (startup_count >= AMP_RESET_END && startup_count < ACQUIRE_END);

endmodule
