// -----------------------------------------------------------------------------
// wake_sequencer.sv    power-up sequencer for the transimpedance macro
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module wake_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic [5:0] boost_cycles,
    input  logic [5:0] settle_cycles,
    output logic       pd,
    output logic       boost,
    output logic       reset,
    output logic       ready
);

  typedef enum logic [1:0] {
    SLEEP  = 2'd0,
    BOOST  = 2'd1,
    SETTLE = 2'd2,
    ACTIVE = 2'd3
  } state_t;

  state_t     state, state_next;
  logic [5:0] count, count_next;
  logic       sleep_meta, sleep_sync;
  logic       hold;
  logic       gate_enable;
  logic       gated_clk;

  // ---------------------------------------------------------------------------
  // Clock gate
  // ---------------------------------------------------------------------------

  // The gate closes in ACTIVE, so ACTIVE can only be left through the
  // asynchronous sleep set below.
  assign hold        = sleep | ~rst_n;
  assign gate_enable = ~sleep & ~ready;

  sg13g2_slgcp_1 clock_gate (
      .GCLK (gated_clk),
      .GATE (gate_enable),
      .CLK  (clk),
      .SCE  (1'b0)
  );

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  always_comb begin
    state_next = state;
    count_next = '0;

    case (state)
      SLEEP:
        if (!sleep_sync) begin
          if (boost_cycles != '0) begin
            state_next = BOOST;
            count_next = boost_cycles;
          end else if (settle_cycles != '0) begin
            state_next = SETTLE;
            count_next = settle_cycles;
          end else begin
            state_next = ACTIVE;
          end
        end

      BOOST:
        if (count > 6'd1) begin
          count_next = count - 6'd1;
        end else if (settle_cycles != '0) begin
          state_next = SETTLE;
          count_next = settle_cycles;
        end else begin
          state_next = ACTIVE;
        end

      SETTLE:
        if (count > 6'd1) begin
          count_next = count - 6'd1;
        end else begin
          state_next = ACTIVE;
        end

      ACTIVE: ;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  // sleep_meta takes a constant 0, so only its release from the asynchronous
  // set can go metastable, and sleep_sync filters that before the FSM sees it.
  always_ff @(posedge gated_clk or posedge hold) begin
    if (hold) begin
      sleep_meta <= 1'b1;
      sleep_sync <= 1'b1;
      state      <= SLEEP;
      count      <= '0;
      pd         <= 1'b1;
      boost      <= 1'b0;
      reset      <= 1'b1;
      ready      <= 1'b0;
    end else begin
      sleep_meta <= 1'b0;
      sleep_sync <= sleep_meta;
      state      <= state_next;
      count      <= count_next;
      pd         <= state_next == SLEEP;
      boost      <= state_next == BOOST;
      reset      <= state_next != ACTIVE;
      ready      <= state_next == ACTIVE;
    end
  end

endmodule
