// -----------------------------------------------------------------------------
// sequencer_tb.sv    wake_sequencer driving the channel model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module sequencer_tb;

  // The model steps on whole nanoseconds, so the clock edges, the drives and
  // the samples all sit between them.
  localparam real PERIOD = 100.0;   // ns, 10 MHz
  localparam real PHASE  = 0.25;    // ns, clock edges off the model's grid
  localparam real DRIVE  = 37.35;   // ns after a rising edge, for sleep and rst_n
  localparam real SAMPLE = 0.5;     // ns after an event, for the outputs

  localparam real SETTLE_TIME   = 20_000.0;  // ns after sleep falls
  localparam real OUT_TOLERANCE = 5.0e-3;    // V

  localparam int  WAKE_EDGES   = 3;          // rising edges from sleep falling to BOOST
  localparam int  RESET_POINTS = 7;          // unknown counts that the reset test makes
  localparam int  CLOCK_CYCLES = 5_000;
  localparam real TIME_LIMIT   = 400_000.0;  // ns

  // {pd, boost, reset, ready}
  localparam logic [3:0] SLEEP_LEVELS  = 4'b1010;
  localparam logic [3:0] BOOST_LEVELS  = 4'b0110;
  localparam logic [3:0] SETTLE_LEVELS = 4'b0010;
  localparam logic [3:0] ACTIVE_LEVELS = 4'b0001;

  logic       clk, rst_n, sleep;
  logic [5:0] boost_cycles, settle_cycles;
  logic       pd, boost, reset, ready;
  real        i_in;
  real        out, v_in;

  wake_sequencer sequencer (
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

  channel_model channel (
      .i_in  (i_in),
      .pd    (pd),
      .reset (reset),
      .boost (boost),
      .out   (out),
      .v_in  (v_in)
  );

  // ---------------------------------------------------------------------------
  // Clock and input drive
  // ---------------------------------------------------------------------------

  // The inputs are driven from this block, not from declaration initializers:
  // an initializer makes no event, so the asynchronous set on rst_n low would
  // go unseen at time 0 in Icarus.
  initial begin
    clk           = 1'b0;
    rst_n         = 1'b0;
    sleep         = 1'b1;
    boost_cycles  = 6'd32;
    settle_cycles = 6'd48;
    i_in          = 0.0;

    #(PHASE);
    repeat (2 * CLOCK_CYCLES) #(PERIOD / 2) clk = ~clk;
  end

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  int      gated_edges = 0;
  int      boost_rises, reset_falls;
  realtime trigger_time, pd_fall_time, boost_rise_time, boost_fall_time;
  realtime reset_fall_time, ready_rise_time;

  always @(posedge sequencer.gated_clk) gated_edges++;

  always @(negedge pd) pd_fall_time = $realtime;
  always @(posedge boost) begin
    boost_rises++;
    boost_rise_time = $realtime;
  end
  always @(negedge boost) boost_fall_time = $realtime;
  always @(negedge reset) begin
    reset_falls++;
    reset_fall_time = $realtime;
  end
  always @(posedge ready) ready_rise_time = $realtime;

  function automatic void clear_records;
    boost_rises     = 0;
    reset_falls     = 0;
    trigger_time    = $realtime;
    pd_fall_time    = -1.0;
    boost_rise_time = -1.0;
    boost_fall_time = -1.0;
    reset_fall_time = -1.0;
    ready_rise_time = -1.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int    checks          = 0;
  int    failures        = 0;
  int    cases           = 0;
  int    case_checks     = 0;
  int    case_failures   = 0;
  int    unknown_outputs = 0;
  int    reset_points    = 0;
  bit    watch_unknown   = 1'b0;
  string case_name       = "start";

  function automatic void check(bit ok, string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("FAIL %s at %.2f ns: %s (pd=%b boost=%b reset=%b ready=%b out=%.4f)",
               case_name, $realtime, what, pd, boost, reset, ready, out);
    end
  endfunction

  function automatic void check_levels(logic [3:0] want, string what);
    check({pd, boost, reset, ready} === want,
          $sformatf("%s, want {pd,boost,reset,ready}=%b", what, want));
  endfunction

  function automatic void check_cycles(realtime length, int want, string what);
    check(length >= 0.0 && length - want * PERIOD < 0.01 && length - want * PERIOD > -0.01,
          $sformatf("%s: %0d cycles expected, %.2f measured", what, want, length / PERIOD));
  endfunction

  // $isunknown() of a concatenation misbehaves in Icarus 13, so each output
  // goes through a reduction XOR, which turns z into x as well.
  function automatic void count_unknown(string where);
    int found;
    found = 0;
    if ((^pd) === 1'bx)    found++;
    if ((^boost) === 1'bx) found++;
    if ((^reset) === 1'bx) found++;
    if ((^ready) === 1'bx) found++;
    unknown_outputs += found;
    reset_points++;
    if (found != 0)
      $display("UNKNOWN %s at %.2f ns: %0d outputs (pd=%b boost=%b reset=%b ready=%b)",
               where, $realtime, found, pd, boost, reset, ready);
  endfunction

  always @(pd, boost, reset, ready)
    if (watch_unknown && (^{pd, boost, reset, ready}) === 1'bx)
      check(1'b0, "output x or z");

  function automatic void begin_case(string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
    cases++;
  endfunction

  function automatic void end_case;
    check(channel.control_unknown === 1'b0, "model saw no unknown control input");
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endfunction

  // ---------------------------------------------------------------------------
  // Wake-up
  // ---------------------------------------------------------------------------

  function automatic logic [3:0] expected(int edge_index, int boost_length, int settle_length);
    int phase_edge;
    phase_edge = edge_index - WAKE_EDGES;
    if (phase_edge < 0)                            return SLEEP_LEVELS;
    if (phase_edge < boost_length)                 return BOOST_LEVELS;
    if (phase_edge < boost_length + settle_length) return SETTLE_LEVELS;
    return ACTIVE_LEVELS;
  endfunction

  // Follows the outputs edge by edge after sleep falls or rst_n rises. A
  // negative edge_count runs two edges into ACTIVE and checks the phase
  // lengths from the output edges.
  task automatic follow(input int boost_length, input int settle_length, input int edge_count);
    int         last_edge, gated_before;
    logic [3:0] want, want_before;
    realtime    settle_start;

    last_edge   = edge_count < 0 ? WAKE_EDGES + boost_length + settle_length + 2 : edge_count;
    want_before = SLEEP_LEVELS;
    for (int edge_index = 1; edge_index <= last_edge; edge_index++) begin
      gated_before = gated_edges;
      @(posedge clk);
      #(SAMPLE);
      want = expected(edge_index, boost_length, settle_length);
      check_levels(want, $sformatf("edge %0d", edge_index));
      if (want_before === BOOST_LEVELS || want_before === SETTLE_LEVELS)
        check(gated_edges == gated_before + 1, $sformatf("gated clock ticks at edge %0d", edge_index));
      if (want_before === ACTIVE_LEVELS)
        check(gated_edges == gated_before, $sformatf("gated clock still at edge %0d", edge_index));
      want_before = want;
    end
    if (edge_count >= 0) return;

    if (boost_length > 0) begin
      check(boost_rises == 1, "boost rises once");
      check(boost_rise_time == pd_fall_time, "boost rises as pd falls");
      check_cycles(boost_fall_time - boost_rise_time, boost_length, "BOOST");
      settle_start = boost_fall_time;
    end else begin
      check(boost_rises == 0, "boost never rises");
      settle_start = pd_fall_time;
    end
    check_cycles(reset_fall_time - settle_start, settle_length, "SETTLE");
    check(reset_falls == 1, "reset released once");
    check(reset_fall_time == ready_rise_time, "reset released on entering ACTIVE");
    check(reset_fall_time >= boost_fall_time, "reset released after the boost ends");
    check_cycles(reset_fall_time - pd_fall_time, boost_length + settle_length, "BOOST and SETTLE");
  endtask

  task automatic wake(input int boost_length, input int settle_length, input int edge_count = -1);
    boost_cycles  = boost_length[5:0];
    settle_cycles = settle_length[5:0];
    @(posedge clk);
    #(DRIVE) sleep = 1'b0;
    clear_records();
    follow(boost_length, settle_length, edge_count);
  endtask

  // Eight clock cycles with the gate closed and the outputs steady
  task automatic expect_gate_closed(input logic [3:0] want, input string what);
    int gated_before;
    gated_before = gated_edges;
    repeat (8) @(posedge clk);
    #(SAMPLE);
    check(gated_edges == gated_before, {"gated clock still in ", what});
    check_levels(want, what);
  endtask

  task automatic fall_asleep;
    @(posedge clk);
    #(DRIVE) sleep = 1'b1;
    #(SAMPLE);
    check_levels(SLEEP_LEVELS, "SLEEP at once as sleep rises");
    check(sequencer.count === 6'd0, "counter cleared by sleep");
    #1.0;
    check(out == 0.0, "model out at vss in SLEEP");
    expect_gate_closed(SLEEP_LEVELS, "SLEEP");
  endtask

  // rst_n falls while sleep stays low, is held for five edges, and rises
  // again, which starts a fresh wake-up.
  task automatic reset_pulse(input string where);
    @(posedge clk);
    #(DRIVE) rst_n = 1'b0;
    #(SAMPLE);
    count_unknown({"rst_n asserted in ", where});
    check_levels(SLEEP_LEVELS, {"SLEEP at once as rst_n falls in ", where});
    check(sequencer.count === 6'd0, "counter cleared by rst_n");

    repeat (5) @(posedge clk);
    #(SAMPLE);
    count_unknown({"rst_n held after ", where});
    check_levels(SLEEP_LEVELS, "SLEEP while rst_n is held");

    @(posedge clk);
    #(DRIVE) rst_n = 1'b1;
    clear_records();
    follow(boost_cycles, settle_cycles, -1);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  real error;

  initial begin
    // reset test, from time 0 and before any clock edge
    begin_case("reset_test");
    #(SAMPLE);
    count_unknown("time 0, rst_n low");
    check_levels(SLEEP_LEVELS, "rst_n low from time 0");
    watch_unknown = 1'b1;
    repeat (3) @(posedge clk);
    #(SAMPLE);
    count_unknown("rst_n low, sleep high, clock running");
    check_levels(SLEEP_LEVELS, "rst_n low, sleep high");

    #(DRIVE) sleep = 1'b0;
    repeat (5) @(posedge clk);
    #(SAMPLE);
    count_unknown("rst_n low, sleep low, clock running");
    check_levels(SLEEP_LEVELS, "rst_n low, sleep low");

    #(DRIVE) sleep = 1'b1;
    #(PERIOD / 2) rst_n = 1'b1;
    expect_gate_closed(SLEEP_LEVELS, "SLEEP after rst_n rises");
    check(out == 0.0, "model out at vss in SLEEP");
    end_case();

    // nominal wake-up and settling of the model
    begin_case("nominal_32_48");
    check(channel.out_dc > 0.0 && channel.out_dc < channel.vdd, "model DC point inside the rails");
    wake(32, 48);
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    #(SETTLE_TIME - ($realtime - trigger_time));
    error = out - channel.out_dc;
    $display("nominal_32_48: out is %.3f mV from out_dc at %.3f us after sleep falls",
             error * 1.0e3, ($realtime - trigger_time) * 1.0e-3);
    check(error <= OUT_TOLERANCE && error >= -OUT_TOLERANCE, "model out within 5 mV of out_dc at 20 us");
    check_levels(ACTIVE_LEVELS, "ACTIVE at 20 us");
    fall_asleep();
    end_case();

    begin_case("sleep_in_boost");
    wake(32, 48, WAKE_EDGES + 10);
    fall_asleep();
    wake(32, 48);
    fall_asleep();
    end_case();

    begin_case("sleep_in_settle");
    wake(32, 48, WAKE_EDGES + 32 + 20);
    fall_asleep();
    wake(32, 48);
    fall_asleep();
    end_case();

    // counts at their ends
    begin_case("boost_0");
    wake(0, 48);
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    begin_case("settle_0");
    wake(32, 0);
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    begin_case("both_0");
    wake(0, 0);
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    begin_case("boost_63");
    wake(63, 48);
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    begin_case("settle_63");
    wake(32, 63);
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    begin_case("both_63");
    wake(63, 63);
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    // rst_n in the middle of a wake-up, with sleep low throughout
    begin_case("rst_n_in_boost");
    wake(32, 48, WAKE_EDGES + 10);
    reset_pulse("BOOST");
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    begin_case("rst_n_in_settle");
    wake(32, 48, WAKE_EDGES + 32 + 20);
    reset_pulse("SETTLE");
    expect_gate_closed(ACTIVE_LEVELS, "ACTIVE");
    fall_asleep();
    end_case();

    // summary
    case_name = "summary";
    check(reset_points == RESET_POINTS,
          $sformatf("reset test made %0d of its %0d unknown counts", reset_points, RESET_POINTS));
    $display("sequencer_tb: %0d checks in %0d cases, %0d reset points", checks, cases, reset_points);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "sequencer_tb: no summary after %.0f us in case %s", TIME_LIMIT * 1.0e-3, case_name);
  end

endmodule
