`timescale 1ns / 1ps

// Real-number model of the merframe channel, driven by the sequencer's phases.
// The continuous path is two gain stages, each a first-order high-pass and low-pass section, updated every
// STEP_NS. The memories capture OUT2 on the falling edge of their bottom-plate phase and hold it, and the CDS
// read gives the new memory less the old one, plus the read's offset and a share of the previous difference.
// Voltages are relative to VREF (inputs, OUT1, OUT2) and to OUTREF (OUT).
// It describes the channel just after a reset and leaves out the summing nodes' drift from the input pair's
// gate current (the leakage item on the pending list).

module channel_model #(
  parameter real STEP_NS = 25.0,
  parameter bit SAMPLED_NOISE = 1'b0,
  parameter integer NOISE_SEED = 1
) (
  input  real  pins_v,
  input  real  test_v,
  input  logic a_bot,
  input  logic b_bot,
  input  logic a_new,
  input  logic b_new,
  input  logic cds_rst,
  input  logic test_sel,
  input  logic amp_rst,
  input  logic acquire,
  output real  out1_v,
  output real  out2_v,
  output real  out_v
);

  `include "channel_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_NS * 1e-9;

  // One-step decay of a first-order section with its corner at `hertz`
  function automatic real decay(input real hertz);
    return $exp(-2.0 * PI * hertz * STEP_S);
  endfunction

  // Continuous path
  real preamp_in, preamp_in_last, preamp_high, preamp_low;
  real stage2_in_last, stage2_high, stage2_low;
  real preamp_hp_decay, stage2_hp_decay;

  initial begin
    preamp_in_last = 0.0;
    preamp_high = 0.0;
    preamp_low = 0.0;
    stage2_in_last = 0.0;
    stage2_high = 0.0;
    stage2_low = 0.0;
    out1_v = 0.0;
    out2_v = 0.0;
  end

  // Ctest's far plate moves from VREF to TEST_IN with test_sel, which the input sees as Ctest/Cin of the step
  always begin
    #(STEP_NS);
    preamp_in = pins_v + (test_sel ? CTEST_OVER_CIN * test_v : 0.0);

    // The servos' corner rises in the acquire phase, and the reset switches clear both stages
    preamp_hp_decay = decay(acquire ? ACQUIRE_FHP_HZ : PREAMP_FHP_HZ);
    stage2_hp_decay = decay(acquire ? ACQUIRE_FHP_HZ : STAGE2_FHP_HZ);

    if (amp_rst) begin
      preamp_high = 0.0;
      preamp_low = 0.0;
      stage2_high = 0.0;
      stage2_low = 0.0;
    end else begin
      preamp_high = preamp_hp_decay * (preamp_high + preamp_in - preamp_in_last);
      preamp_low  = preamp_low + (1.0 - decay(PREAMP_FLP_HZ)) * (preamp_high - preamp_low);
      stage2_high = stage2_hp_decay * (stage2_high + out1_v - stage2_in_last);
      stage2_low  = stage2_low + (1.0 - decay(STAGE2_FLP_HZ)) * (stage2_high - stage2_low);
    end
    preamp_in_last = preamp_in;
    stage2_in_last = out1_v;
    out1_v = PREAMP_GAIN * preamp_low;
    out2_v = STAGE2_GAIN * stage2_low;
  end

  // Memories: the bottom-plate switch opening is the capture instant
  // With SAMPLED_NOISE each capture adds the kT/C of one memory, a stated figure at 27 C, not a simulation.
  localparam real KTC_V = $sqrt(1.380649e-23 * 300.15 / MEMORY_F);
  integer seed = NOISE_SEED;
  real memory_a, memory_b;

  function automatic real capture_noise();
    return SAMPLED_NOISE ? KTC_V * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
  endfunction

  initial begin
    memory_a = 0.0;
    memory_b = 0.0;
  end
  always @(negedge a_bot) memory_a = out2_v + capture_noise();
  always @(negedge b_bot) memory_b = out2_v + capture_noise();

  // CDS read
  // The difference of the frame before is kept as the read starts, so that its share can be added.
  real difference, last_difference;
  logic reading;
  initial begin
    last_difference = 0.0;
    out_v = 0.0;
  end
  assign reading = !cds_rst && (a_new || b_new);

  always @(posedge reading) begin
    difference = a_new ? memory_a - memory_b : memory_b - memory_a;
    out_v = READ_OFFSET_V + difference + READ_CARRY * last_difference;
    last_difference = difference;
  end
  always @(negedge reading) out_v = 0.0;

endmodule
