// -----------------------------------------------------------------------------
// bank_sequencer_cosim.sv    d_cosim wrapper for bank_sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps the first node of each bracket list to the MSB of the vector,
// so the node lists read in the same order as the slices below.
//
//   bank_in[22]     clk
//   bank_in[21]     rst_n
//   bank_in[20]     sleep
//   bank_in[19:16]  ib_code[3:0]
//   bank_in[15:12]  bias_exp[3:0]
//   bank_in[11:6]   boost_cycles[5:0]
//   bank_in[5:0]    settle_cycles[5:0]
//
//   bank_out[7]     pd
//   bank_out[6]     boost
//   bank_out[5]     reset
//   bank_out[4]     ready
//   bank_out[3:0]   code[3:0]

module bank_sequencer_cosim (
    input  wire [22:0] bank_in,
    output wire [7:0]  bank_out
);

  bank_sequencer sequencer (
      .clk           (bank_in[22]),
      .rst_n         (bank_in[21]),
      .sleep         (bank_in[20]),
      .ib_code       (bank_in[19:16]),
      .bias_exp      (bank_in[15:12]),
      .boost_cycles  (bank_in[11:6]),
      .settle_cycles (bank_in[5:0]),
      .pd            (bank_out[7]),
      .boost         (bank_out[6]),
      .reset         (bank_out[5]),
      .ready         (bank_out[4]),
      .code          (bank_out[3:0])
  );

endmodule
