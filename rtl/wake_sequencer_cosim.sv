// -----------------------------------------------------------------------------
// wake_sequencer_cosim.sv    d_cosim wrapper for wake_sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim maps the first node of each bracket list to the MSB of the vector,
// so the node lists read in the same order as the concatenations below.
//
//   sequencer_in[14]    clk
//   sequencer_in[13]    rst_n
//   sequencer_in[12]    sleep
//   sequencer_in[11:6]  boost_cycles[5:0]
//   sequencer_in[5:0]   settle_cycles[5:0]
//
//   sequencer_out[3]    pd
//   sequencer_out[2]    boost
//   sequencer_out[1]    reset
//   sequencer_out[0]    ready

module wake_sequencer_cosim (
    input  wire [14:0] sequencer_in,
    output wire [3:0]  sequencer_out
);

  wake_sequencer sequencer (
      .clk           (sequencer_in[14]),
      .rst_n         (sequencer_in[13]),
      .sleep         (sequencer_in[12]),
      .boost_cycles  (sequencer_in[11:6]),
      .settle_cycles (sequencer_in[5:0]),
      .pd            (sequencer_out[3]),
      .boost         (sequencer_out[2]),
      .reset         (sequencer_out[1]),
      .ready         (sequencer_out[0])
  );

endmodule
