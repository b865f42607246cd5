`timescale 1ns / 1ps

// Long records on the sequencer and the channel's model, too long for CI.
// +spectrum: frame differences of a coherent tone near 1 kHz over FRAMES frames, with the memories' kT/C.
// +production: the tester's sequence at several TEST_IN levels, each on both memory parities.
module tb_model_records;

`include "channel_harness.svh"

  int frames = 2048;
  int tone_bin = 83;
  real amplitude_v = 0.5e-3;
  string record_file = "model_records.dat";
  integer file;
  real levels[8] = '{10e-3, -10e-3, 20e-3, -20e-3, 30e-3, -30e-3, 40e-3, -40e-3};

  channel_model #(.SAMPLED_NOISE(1'b1), .NOISE_SEED(7)) model (
    .pins_v(pins_v), .test_v(test_v), .a_bot(a_bot), .b_bot(b_bot), .a_new(a_new), .b_new(b_new),
    .cds_rst(cds_rst), .test_sel(test_sel), .amp_rst(amp_rst), .acquire(acquire),
    .out1_v(out1_v), .out2_v(out2_v), .out_v(out_v)
  );

  // Coherent tone: tone_bin cycles in `frames` frames
  real tone_hz;
  always begin
    pins_v = amplitude_v * $sin(2.0 * 3.14159265358979 * tone_hz * $realtime * 1e-9);
    #(model.STEP_NS);
  end

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // STROBE at cycle 120 of the running frame; returns at cycle 30 of the new one
  task automatic frame_to_read();
    @(negedge clk) strobe = 1'b1;
    @(negedge clk) strobe = 1'b0;
    wait_cycles(30);
  endtask

  task automatic finish_frame();
    wait_cycles(FRAME - 31);
  endtask

  // One tester sequence at `level` from its accepting STROBE; returns the step frame's read
  task automatic sequence_at(input real level, output real result, output logic zero_in_b);
    test_v = level;
    test_en = 1'b1;
    frame_to_read();
    zero_in_b = dut.b_is_new;
    test_en = 1'b0;
    finish_frame();
    repeat (3) begin
      frame_to_read();
      finish_frame();
    end
    frame_to_read();
    result = out_v;
    finish_frame();
    test_v = 0.0;
    // hold-off after a sequence
    repeat (4) begin
      frame_to_read();
      finish_frame();
    end
  endtask

  initial begin
    real result;
    logic zero_in_b;
    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("record_file=%s", record_file));
    file = $fopen(record_file, "w");
    if (file == 0) $fatal(1, "cannot write %s", record_file);
    tone_hz = 0.0;

    #(10 * PERIOD_NS);
    @(negedge clk) rst_n = 1'b1;
    wait (!amp_rst);
    wait (acquire);
    wait (!acquire);
    wait_cycles(FRAME);
    frame_to_read();
    finish_frame();

    if ($test$plusargs("spectrum")) begin
      tone_hz = 25e3 * tone_bin / frames;
      repeat (8) begin
        frame_to_read();
        finish_frame();
      end
      $fdisplay(file, "frame difference time");
      for (int frame = 0; frame < frames; frame++) begin
        frame_to_read();
        $fdisplay(file, "%0d %.9e %.12e", frame, out_v, $realtime * 1e-9);
        finish_frame();
      end
    end

    if ($test$plusargs("production")) begin
      $fdisplay(file, "level parity result");
      for (int index = 0; index < 8; index++) begin
        for (int parity = 0; parity < 2; parity++) begin
          sequence_at(levels[index], result, zero_in_b);
          if (zero_in_b != parity[0]) begin
            // one extra frame moves the next zero frame to the other memory
            frame_to_read();
            finish_frame();
            sequence_at(levels[index], result, zero_in_b);
          end
          $fdisplay(file, "%.6e %0d %.9e", levels[index], zero_in_b, result);
        end
      end
    end

    $fdisplay(file, "# gain %.9e ctest_over_cin %.9e ktc_v %.9e tone_bin %0d amplitude_v %.6e",
              model.PREAMP_GAIN * model.STAGE2_GAIN, model.CTEST_OVER_CIN, model.KTC_V, tone_bin, amplitude_v);
    $fclose(file);
    $finish;
  end

endmodule
