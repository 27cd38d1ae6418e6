// -----------------------------------------------------------------------------
// agree_tb.sv    model transimpedance at 1 MHz and Req
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module agree_tb;

  localparam real PI        = 3.14159265358979;
  localparam real FREQUENCY = 1.0e6;
  localparam real AMPLITUDE = 1.0e-9;   // A, small enough for the OTA's linear range
  localparam int  SETTLE    = 5000;     // steps of 1 ns before the record
  localparam int  RECORD    = 10000;    // ten whole periods

  real  i_in = 0.0;
  logic pd = 1'b0, reset = 1'b0, boost = 1'b0;
  real  out, v_in;

  channel_model dut (
      .i_in  (i_in),
      .pd    (pd),
      .reset (reset),
      .boost (boost),
      .out   (out),
      .v_in  (v_in)
  );

  real phase, sine_sum, cosine_sum, amplitude_out;
  int  step;

  // The drive changes half a step away from the model's own steps.
  initial begin
    sine_sum   = 0.0;
    cosine_sum = 0.0;
    #0.5;
    for (step = 0; step < SETTLE + RECORD; step++) begin
      phase = 2.0 * PI * FREQUENCY * step * 1.0e-9;
      i_in  = AMPLITUDE * $sin(phase);
      #1;
      if (step >= SETTLE) begin
        sine_sum   += out * $sin(phase);
        cosine_sum += out * $cos(phase);
      end
    end

    if (dut.control_unknown) $fatal(1, "agree_tb: a control input was unknown");
    amplitude_out = 2.0 / RECORD * $sqrt(sine_sum * sine_sum + cosine_sum * cosine_sum);
    $display("model_tz_1mhz_kohm = %.4f", amplitude_out / AMPLITUDE / 1.0e3);
    $display("model_req_mohm = %.3f", dut.req / 1.0e6);
    $display("model_out_dc = %.5f", dut.out_dc);
    $finish;
  end

endmodule
