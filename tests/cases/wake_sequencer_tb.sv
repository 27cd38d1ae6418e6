// -----------------------------------------------------------------------------
// wake_sequencer_tb.sv    self-checking testbench for wake_sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module wake_sequencer_tb;

  localparam int PERIOD = 100;

  // Rising clk edges after the falling sleep, up to the one that enters BOOST
  localparam int WAKE_EDGES = 3;

  // {pd, boost, reset, ready}
  localparam logic [3:0] SLEEP_LEVELS  = 4'b1010;
  localparam logic [3:0] BOOST_LEVELS  = 4'b0110;
  localparam logic [3:0] SETTLE_LEVELS = 4'b0010;
  localparam logic [3:0] ACTIVE_LEVELS = 4'b0001;

  logic       clk           = 1'b0;
  logic       rst_n         = 1'b1;
  logic       sleep         = 1'b0;
  logic [5:0] boost_cycles  = 6'd32;
  logic [5:0] settle_cycles = 6'd48;
  logic       pd, boost, reset, ready;

  int checks      = 0;
  int errors      = 0;
  int gated_edges = 0;
  bit released    = 1'b0;

  wake_sequencer dut (
      .clk           (clk),
      .rst_n         (rst_n),
      .sleep         (sleep),
      .boost_cycles  (boost_cycles),
      .settle_cycles (settle_cycles),
      .pd            (pd),
      .boost         (boost),
      .reset         (reset),
      .ready         (ready)
  );

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge dut.gated_clk) gated_edges++;

  // ---------------------------------------------------------------------------
  // Checkers
  // ---------------------------------------------------------------------------

  function automatic void check(bit ok, string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("FAIL %0t: %s (pd=%b boost=%b reset=%b ready=%b)",
               $time, what, pd, boost, reset, ready);
    end
  endfunction

  function automatic void check_levels(logic [3:0] want, string what);
    check({pd, boost, reset, ready} === want,
          $sformatf("%s, want {pd,boost,reset,ready}=%b", what, want));
  endfunction

  // $isunknown() of a concatenation is always 1 in Icarus 13, so the
  // reduction XOR carries the X instead.
  always @(pd, boost, reset, ready, posedge clk)
    if (released && ^{pd, boost, reset, ready} === 1'bx)
      check(1'b0, "output X or Z after reset release");

  function automatic logic [3:0] expected(int edge_index, int boost_length, int settle_length);
    int phase_edge = edge_index - WAKE_EDGES;

    if (phase_edge < 0)                            return SLEEP_LEVELS;
    if (phase_edge < boost_length)                 return BOOST_LEVELS;
    if (phase_edge < boost_length + settle_length) return SETTLE_LEVELS;
    return ACTIVE_LEVELS;
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus tasks
  // ---------------------------------------------------------------------------

  // Drops sleep 30 ns after a rising clk edge and checks the outputs after
  // each of the following edges. A negative edge_count runs into ACTIVE.
  task automatic wake(input int boost_length, input int settle_length, input int edge_count = -1);
    int last_edge;

    boost_cycles  = boost_length[5:0];
    settle_cycles = settle_length[5:0];
    last_edge     = edge_count < 0 ? WAKE_EDGES + boost_length + settle_length + 2 : edge_count;

    @(posedge clk);
    #30 sleep = 1'b0;
    for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
      @(posedge clk);
      #1 check_levels(expected(edge_index, boost_length, settle_length),
                      $sformatf("wake %0d/%0d, edge %0d", boost_length, settle_length, edge_index));
    end
  endtask

  task automatic expect_stopped_clock(input logic [3:0] want, input string what);
    int edges_before = gated_edges;

    repeat (8) @(posedge clk);
    #1 check(gated_edges == edges_before, {what, ": gated clock must stay off"});
    check_levels(want, what);
  endtask

  // Raises sleep 37 ns after a rising clk edge, away from both clock edges.
  task automatic fall_asleep(input string what);
    @(posedge clk);
    #37 sleep = 1'b1;
    #1 check_levels(SLEEP_LEVELS, {what, ": SLEEP forced at once"});
    check(dut.count === '0, {what, ": counter cleared"});
    expect_stopped_clock(SLEEP_LEVELS, what);
  endtask

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // An asynchronous set that is already high at time 0 is missed by the
    // flops, so the reset starts from an idle hold and rises after time 0.
    #1;
    rst_n = 1'b0;
    sleep = 1'b1;
    #(3 * PERIOD);
    check_levels(SLEEP_LEVELS, "rst_n low, sleep high");

    sleep = 1'b0;
    #(5 * PERIOD);
    check_levels(SLEEP_LEVELS, "rst_n low, sleep low");

    sleep = 1'b1;
    #(PERIOD / 4) rst_n = 1'b1;
    released = 1'b1;
    expect_stopped_clock(SLEEP_LEVELS, "sleep after reset release");

    // Nominal counts
    wake(32, 48);
    expect_stopped_clock(ACTIVE_LEVELS, "ACTIVE 32/48");
    fall_asleep("sleep in ACTIVE");

    // Skipped phases and the longest counts
    wake(0, 48);
    fall_asleep("after 0/48");
    wake(32, 0);
    fall_asleep("after 32/0");
    wake(0, 0);
    expect_stopped_clock(ACTIVE_LEVELS, "ACTIVE 0/0");
    fall_asleep("after 0/0");
    wake(1, 1);
    fall_asleep("after 1/1");
    wake(63, 63);
    expect_stopped_clock(ACTIVE_LEVELS, "ACTIVE 63/63");
    fall_asleep("after 63/63");

    // Sleep during BOOST, SETTLE and the synchronizer
    wake(32, 48, WAKE_EDGES + 10);
    fall_asleep("sleep in BOOST");
    wake(32, 48);
    fall_asleep("after restart from BOOST");

    wake(32, 48, WAKE_EDGES + 32 + 20);
    fall_asleep("sleep in SETTLE");
    wake(32, 48);
    fall_asleep("after restart from SETTLE");

    wake(32, 48, 1);
    fall_asleep("sleep in synchronizer");

    // rst_n in ACTIVE restarts the wake-up while sleep stays low
    wake(4, 6);
    @(posedge clk);
    #37 rst_n = 1'b0;
    #1 check_levels(SLEEP_LEVELS, "rst_n low in ACTIVE");
    #(3 * PERIOD) rst_n = 1'b1;
    for (int edge_index = 1; edge_index <= WAKE_EDGES + 4 + 6 + 2; edge_index++) begin
      @(posedge clk);
      #1 check_levels(expected(edge_index, 4, 6), $sformatf("restart after rst_n, edge %0d", edge_index));
    end
    fall_asleep("after rst_n restart");

    $display("wake_sequencer_tb: %0d checks, %0d errors", checks, errors);
    if (errors == 0) $display("PASS");
    else             $display("FAIL");
    $finish;
  end

  initial begin
    #(5_000 * PERIOD);
    $display("FAIL timeout");
    $display("wake_sequencer_tb: %0d checks, %0d errors", checks, errors + 1);
    $finish;
  end

endmodule
