// -----------------------------------------------------------------------------
// bank_sequencer.sv    bias code and power-up sequencer of the bank
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module bank_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic [3:0] ib_code,
    input  logic [3:0] bias_exp,
    input  logic [5:0] boost_cycles,
    input  logic [5:0] settle_cycles,
    output logic [3:0] code,
    output logic       pd,
    output logic       boost,
    output logic       reset,
    output logic       ready
);

  logic [3:0]  code_meta, code_sync;
  logic        start_meta, start_sync;
  logic        settling;
  logic [14:0] count;
  logic [14:0] count_mask;
  logic        count_last;
  logic        differ, moving, taken;
  logic        gate_enable;
  logic        gated_clk;
  logic        channel_sleep;

  // ---------------------------------------------------------------------------
  // Code compare and clock gate
  // ---------------------------------------------------------------------------

  // differ compares the raw pins with the register, so a new code opens the
  // gate with no clock running. It can rise at any time and cut a runt gated
  // edge. Only code_meta, the first stage of the pins, then has D unlike Q.
  assign differ = ib_code != code;
  assign moving = (code_meta != code) | (code_sync != code);
  assign taken  = code_sync != code;

  // The gate stays shut while rst_n is low. Its release can also cut a runt
  // edge, seen only by start_meta and code_meta.
  assign gate_enable = rst_n & (differ | moving | settling);

  sg13g2_slgcp_1 clock_gate (
      .GCLK (gated_clk),
      .GATE (gate_enable),
      .CLK  (clk),
      .SCE  (1'b0)
  );

  // ---------------------------------------------------------------------------
  // Bias-settle count
  // ---------------------------------------------------------------------------

  always_comb
    for (int bit_index = 0; bit_index < 15; bit_index++)
      count_mask[bit_index] = bit_index < bias_exp;

  assign count_last = &(count | ~count_mask);

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  // The pins pass code_meta and code_sync on their way to code, so only
  // code_meta samples an asynchronous pin. settling rises as code_sync takes a
  // new code, one cycle before the generator sees it, and the count restarts
  // at the edge that loads code. Pins that change one bit at a time load a
  // code at each step, and the count runs from the last one. The release of
  // rst_n passes start_meta and start_sync in the same way, and the count
  // after reset starts at the edge at which start_sync rises. A code other
  // than 0 at the release is loaded one edge after that and restarts it.
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      start_meta <= 1'b0;
      start_sync <= 1'b0;
      code_meta  <= '0;
      code_sync  <= '0;
      code       <= '0;
      settling   <= 1'b1;
      count      <= '0;
    end else begin
      start_meta <= 1'b1;
      start_sync <= start_meta;
      code_meta  <= ib_code;
      code_sync  <= code_meta;
      code       <= code_sync;

      if (taken) begin
        settling <= 1'b1;
        count    <= '0;
      end else if (moving) begin
        settling <= 1'b1;
      end else if (settling && start_sync) begin
        if (count_last) settling <= 1'b0;
        else            count    <= count + 15'd1;
      end
    end
  end

  // ---------------------------------------------------------------------------
  // Channel sequencer
  // ---------------------------------------------------------------------------

  assign channel_sleep = sleep | settling;

  wake_sequencer sequencer (
      .clk           (clk),
      .rst_n         (rst_n),
      .sleep         (channel_sleep),
      .boost_cycles  (boost_cycles),
      .settle_cycles (settle_cycles),
      .pd            (pd),
      .boost         (boost),
      .reset         (reset),
      .ready         (ready)
  );

endmodule
