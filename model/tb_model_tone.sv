`timescale 1ns / 1ps

// Tone through the model's continuous path, with the phases static and the amplifiers out of reset
module tb_model_tone;

  real frequency_hz = 1e3;
  real amplitude_v = 0.5e-3;
  real settle_ms = 20.0;
  real record_ms = 5.0;
  string record_file = "model_tone.dat";

  real pins_v, out1_v, out2_v, out_v;
  integer file;

  channel_model model (
    .pins_v(pins_v), .test_v(0.0),
    .a_bot(1'b1), .b_bot(1'b1), .a_new(1'b0), .b_new(1'b0), .cds_rst(1'b1), .test_sel(1'b0),
    .amp_rst(1'b0), .acquire(1'b0),
    .out1_v(out1_v), .out2_v(out2_v), .out_v(out_v)
  );

  initial begin
    void'($value$plusargs("frequency_hz=%f", frequency_hz));
    void'($value$plusargs("settle_ms=%f", settle_ms));
    void'($value$plusargs("record_ms=%f", record_ms));
    void'($value$plusargs("record_file=%s", record_file));
    file = $fopen(record_file, "w");
    if (file == 0) $fatal(1, "cannot write %s", record_file);
    $fdisplay(file, "time pins out2");
  end

  always begin
    pins_v = amplitude_v * $sin(2.0 * 3.14159265358979 * frequency_hz * $realtime * 1e-9);
    #(model.STEP_NS);
  end

  // one sample a microsecond over the record
  initial begin
    #(settle_ms * 1e6);
    repeat ($rtoi(record_ms * 1e3)) begin
      $fdisplay(file, "%.9e %.9e %.9e", $realtime * 1e-9, pins_v, out2_v);
      #1000;
    end
    $fclose(file);
    $finish;
  end

endmodule
