// -----------------------------------------------------------------------------
// leak_tb.sv    model with DC leakage and a full-scale 1 MHz signal
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module leak_tb;

  localparam real PI        = 3.14159265358979;
  localparam real FREQUENCY = 1.0e6;
  localparam real SWING     = 0.2;      // V, half of 0.4 Vpp at the output
  localparam int  PERIOD    = 1000;     // steps of 1 ns
  localparam int  BLOCK     = 50;       // periods between two settling checks
  localparam int  BLOCKS    = 40;       // at most 2 ms
  localparam int  RECORD    = 5;        // periods written out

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

  real    leak, amplitude, mean, last_mean, least_margin, time_ns;
  string  record_path;
  int     fd, block, step;
  bit     settled;

  // one period of drive, with the mean of out over it
  task automatic period(input int index, input bit write);
    real sum;
    sum = 0.0;
    for (int k = 0; k < PERIOD; k++) begin
      time_ns = index * PERIOD + k;
      i_in = leak + amplitude * $sin(2.0 * PI * FREQUENCY * time_ns * 1.0e-9);
      #1;
      sum += out;
      if (write) begin
        $fwrite(fd, "%.12e %.9e\n", (time_ns + 1.0) * 1.0e-9, out);
        if (out < least_margin) least_margin = out;
        if (dut.vdd - out < least_margin) least_margin = dut.vdd - out;
      end
    end
    mean = sum / PERIOD;
  endtask

  initial begin
    if (!$value$plusargs("leak=%g", leak)) $fatal(1, "leak_tb: no +leak=AMPERES");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "leak_tb: no +record=FILE");

    // the drive changes half a step away from the model's own steps
    #0.5;
    dut.start_at(leak);
    amplitude = SWING * 2.0 * PI * FREQUENCY * dut.cf;

    // The swing rectifies in the pseudo-resistor, so the mean of out moves
    // over several of its time constants before the record is taken.
    settled   = 1'b0;
    last_mean = dut.out_dc;
    for (block = 0; block < BLOCKS && !settled; block++) begin
      for (step = 0; step < BLOCK; step++) period(block * BLOCK + step, 1'b0);
      settled = mean - last_mean < 0.5e-3 && last_mean - mean < 0.5e-3;
      last_mean = mean;
    end
    if (!settled) $fatal(1, "leak_tb: the mean of out still moves after %0d periods", BLOCKS * BLOCK);

    fd = $fopen(record_path, "w");
    if (fd == 0) $fatal(1, "leak_tb: cannot write %s", record_path);
    least_margin = dut.vdd;
    $fwrite(fd, "%.12e %.9e\n", block * BLOCK * PERIOD * 1.0e-9, out);
    for (step = 0; step < RECORD; step++) period(block * BLOCK + step, 1'b1);
    $fclose(fd);

    if (dut.control_unknown) $fatal(1, "leak_tb: a control input was unknown");
    $display("record_start_s = %.9e", (block * BLOCK) * PERIOD * 1.0e-9);
    $display("out_mean_v = %.5f", mean);
    $display("headroom_v = %.5f", least_margin);
    $finish;
  end

endmodule
