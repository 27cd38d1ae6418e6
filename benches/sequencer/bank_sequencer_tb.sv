// -----------------------------------------------------------------------------
// bank_sequencer_tb.sv    self-checking bench of bank_sequencer
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module bank_sequencer_tb;

  localparam real PERIOD     = 100.0;   // ns, 10 MHz
  localparam real FIRST_EDGE = 50.0;    // ns, first rising edge of clk
  localparam real DRIVE      = 37.35;   // ns after a rising edge, for the pins
  localparam real SAMPLE     = 0.5;     // ns after an edge, for the outputs

  // rising edges after a pin is driven
  localparam int START_EDGES = 2;       // rst_n rising to the start of the count
  localparam int HOLD_EDGES  = 2;       // ib_code changing to SLEEP
  localparam int CODE_EDGES  = 3;       // ib_code changing to code and the start of the count
  localparam int WAKE_EDGES  = 3;       // end of the count or sleep falling to BOOST

  localparam int  BOOST_LENGTH  = 4;
  localparam int  SETTLE_LENGTH = 5;
  localparam int  QUIET_CYCLES  = 20;
  localparam int  RESET_POINTS  = 9;
  localparam real TIME_LIMIT    = 12.0e6;   // ns

  // {pd, boost, reset, ready}
  localparam logic [3:0] SLEEP_LEVELS  = 4'b1010;
  localparam logic [3:0] BOOST_LEVELS  = 4'b0110;
  localparam logic [3:0] ACTIVE_LEVELS = 4'b0001;

  logic       clk, rst_n, sleep;
  logic [3:0] ib_code, bias_exp;
  logic [5:0] boost_cycles, settle_cycles;
  logic [3:0] code;
  logic       pd, boost, reset, ready;

  bank_sequencer bank (
      .clk           (clk),
      .rst_n         (rst_n),
      .sleep         (sleep),
      .ib_code       (ib_code),
      .bias_exp      (bias_exp),
      .boost_cycles  (boost_cycles),
      .settle_cycles (settle_cycles),
      .code          (code),
      .pd            (pd),
      .boost         (boost),
      .reset         (reset),
      .ready         (ready)
  );

  // ---------------------------------------------------------------------------
  // Clock and input drive
  // ---------------------------------------------------------------------------

  // The inputs are driven from this block, not from declaration initializers:
  // an initializer makes no event, so the asynchronous reset at time 0 would
  // go unseen in Icarus.
  initial begin
    clk           = 1'b0;
    rst_n         = 1'b0;
    sleep         = 1'b1;
    ib_code       = 4'd0;
    bias_exp      = 4'd3;
    boost_cycles  = 6'(BOOST_LENGTH);
    settle_cycles = 6'(SETTLE_LENGTH);
    forever #(PERIOD / 2) clk = ~clk;
  end

  function automatic int edge_of(realtime moment);
    return $rtoi($floor((moment - FIRST_EDGE) / PERIOD + 1.0e-3)) + 1;
  endfunction

  function automatic realtime edge_time(int edge_index);
    return FIRST_EDGE + (edge_index - 1) * PERIOD;
  endfunction

  task automatic wait_edge(input int edge_index);
    while (edge_of($realtime) < edge_index) @(posedge clk);
    #(SAMPLE);
  endtask

  // pin edges land DRIVE after a rising edge; the index of that edge is returned
  task automatic after_edge(output int edge_index);
    @(posedge clk);
    #(DRIVE);
    edge_index = edge_of($realtime);
  endtask

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  int          bank_edges = 0, channel_edges = 0;
  int          pd_falls, pd_rises, code_changes;
  realtime     pd_fall_time, pd_rise_time, boost_fall_time, ready_rise_time;
  realtime     count_end_time, code_time;
  logic [15:0] pin_values, code_values;

  always @(posedge bank.gated_clk) bank_edges++;
  always @(posedge bank.sequencer.gated_clk) channel_edges++;

  always @(negedge pd) begin
    pd_falls++;
    pd_fall_time = $realtime;
  end
  always @(posedge pd) begin
    pd_rises++;
    pd_rise_time = $realtime;
  end
  always @(negedge boost) boost_fall_time = $realtime;
  always @(posedge ready) ready_rise_time = $realtime;
  always @(negedge bank.settling) count_end_time = $realtime;

  always @(code) begin
    code_changes++;
    code_time = $realtime;
    if ((^code) !== 1'bx) code_values[code] = 1'b1;
  end
  always @(ib_code)
    if ((^ib_code) !== 1'bx) pin_values[ib_code] = 1'b1;

  function automatic void clear_records;
    pd_falls        = 0;
    pd_rises        = 0;
    code_changes    = 0;
    pd_fall_time    = -1.0;
    pd_rise_time    = -1.0;
    boost_fall_time = -1.0;
    ready_rise_time = -1.0;
    count_end_time  = -1.0;
    code_time       = -1.0;
    pin_values      = '0;
    code_values     = '0;
    pin_values[ib_code] = 1'b1;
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
      $display("FAIL %s at %.2f ns: %s (code=%b pd=%b boost=%b reset=%b ready=%b)",
               case_name, $realtime, what, code, pd, boost, reset, ready);
    end
  endfunction

  function automatic void check_levels(logic [3:0] want, string what);
    check({pd, boost, reset, ready} === want,
          $sformatf("%s, want {pd,boost,reset,ready}=%b", what, want));
  endfunction

  function automatic void check_edge(realtime moment, int want, string what);
    string seen;
    seen = "never seen";
    if (moment >= 0.0) seen = $sformatf("edge %0d seen", edge_of(moment));
    check(moment >= 0.0 && edge_of(moment) == want,
          $sformatf("%s at edge %0d expected, %s", what, want, seen));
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
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ((^code[bit_index]) === 1'bx) found++;
    unknown_outputs += found;
    reset_points++;
    if (found != 0)
      $display("UNKNOWN %s at %.2f ns: %0d outputs (code=%b pd=%b boost=%b reset=%b ready=%b)",
               where, $realtime, found, code, pd, boost, reset, ready);
  endfunction

  always @(code, pd, boost, reset, ready)
    if (watch_unknown && (^{code, pd, boost, reset, ready}) === 1'bx)
      check(1'b0, "output x or z");

  function automatic void begin_case(string name);
    case_name     = name;
    case_checks   = 0;
    case_failures = 0;
    cases++;
    clear_records();
  endfunction

  function automatic void end_case;
    $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
  endfunction

  // ---------------------------------------------------------------------------
  // Sequences
  // ---------------------------------------------------------------------------

  // Both gated clocks stay still for a while, with the outputs steady. In
  // reset the register holds 0 whatever the pins.
  task automatic expect_quiet(input logic [3:0] want, input string what, input bit in_reset = 1'b0);
    int bank_before, channel_before;
    bank_before    = bank_edges;
    channel_before = channel_edges;
    repeat (QUIET_CYCLES) @(posedge clk);
    #(SAMPLE);
    check(bank_edges == bank_before, {"bank gated clock still in ", what});
    check(channel_edges == channel_before, {"channel gated clock still in ", what});
    check_levels(want, what);
    if (in_reset) check(code === 4'd0, {"code held at 0 in ", what});
    else          check(code === ib_code, {"code equals the pins in ", what});
  endtask

  // Wake-up that follows the end of the count or sleep falling at an edge
  task automatic expect_wake(input int release_edge, input string what);
    int boost_edge, active_edge;
    boost_edge  = release_edge + WAKE_EDGES;
    active_edge = boost_edge + BOOST_LENGTH + SETTLE_LENGTH;
    wait_edge(boost_edge);
    check_levels(BOOST_LEVELS, {"BOOST after ", what});
    check_edge(pd_fall_time, boost_edge, {"pd falling after ", what});
    check(pd_falls == 1, {"pd falls once after ", what});
    wait_edge(active_edge);
    check_levels(ACTIVE_LEVELS, {"ACTIVE after ", what});
    check_edge(boost_fall_time, boost_edge + BOOST_LENGTH, "boost falling");
    check_edge(ready_rise_time, active_edge, "ready rising");
    expect_quiet(ACTIVE_LEVELS, "ACTIVE");
  endtask

  // SLEEP held by the count from start_edge, checked edge by edge for short
  // counts and at its ends for long ones
  task automatic expect_count(input int start_edge, input int exponent, input string what);
    int end_edge;
    end_edge = start_edge + (1 << exponent);
    if (exponent <= 6) begin
      for (int edge_index = start_edge; edge_index < end_edge; edge_index++) begin
        wait_edge(edge_index);
        check(bank.channel_sleep === 1'b1, $sformatf("%s: SLEEP held at edge %0d", what, edge_index));
      end
    end else begin
      wait_edge(end_edge - 1);
      check(bank.channel_sleep === 1'b1, $sformatf("%s: SLEEP held at edge %0d", what, end_edge - 1));
    end
    wait_edge(end_edge);
    check(bank.channel_sleep === sleep, {what, ": SLEEP follows sleep once the count ends"});
    check(pd_falls == 0, {what, ": pd held high through the count"});
    check(bank.settling === 1'b0, {what, ": count ended"});
    check_edge(count_end_time, end_edge, {what, ": end of the count"});
  endtask

  // A new code on the pins, driven after an edge
  task automatic change_code(input logic [3:0] value, output int change_edge);
    after_edge(change_edge);
    ib_code = value;
  endtask

  function automatic void check_code_taken(int change_edge, logic [3:0] value, string what);
    check(code === value, $sformatf("%s: code %b taken", what, value));
    check_edge(code_time, change_edge + CODE_EDGES, {what, ": code loaded"});
    check((code_values & ~pin_values) == '0, {what, ": code only takes values that the pins had"});
  endfunction

  task automatic fall_asleep;
    int edge_index;
    after_edge(edge_index);
    sleep = 1'b1;
    #(SAMPLE);
    check_levels(SLEEP_LEVELS, "SLEEP at once as sleep rises");
    expect_quiet(SLEEP_LEVELS, "SLEEP");
  endtask

  task automatic wake_up;
    int edge_index;
    clear_records();
    after_edge(edge_index);
    sleep = 1'b0;
    expect_wake(edge_index, "sleep falling");
  endtask

  task automatic release_reset(output int release_edge);
    after_edge(release_edge);
    rst_n = 1'b1;
  endtask

  task automatic assert_reset(input string where);
    int edge_index;
    after_edge(edge_index);
    rst_n = 1'b0;
    #(SAMPLE);
    count_unknown({"rst_n asserted in ", where});
    check_levels(SLEEP_LEVELS, {"SLEEP at once as rst_n falls in ", where});
    check(code === 4'd0, {"code cleared by rst_n in ", where});
    expect_quiet(SLEEP_LEVELS, "reset", 1'b1);
    count_unknown({"rst_n held after ", where});
  endtask

  // A code change in ACTIVE: SLEEP, the count from the new code, wake-up
  task automatic code_in_active(input logic [3:0] value, input string what);
    int change_edge;
    clear_records();
    change_code(value, change_edge);
    wait_edge(change_edge + HOLD_EDGES);
    check_levels(SLEEP_LEVELS, {what, ": SLEEP after the code change"});
    check_edge(pd_rise_time, change_edge + HOLD_EDGES, {what, ": pd rising"});
    check(code !== value, {what, ": the channels sleep before the code moves"});
    wait_edge(change_edge + CODE_EDGES);
    check_code_taken(change_edge, value, what);
    expect_count(change_edge + CODE_EDGES, bias_exp, what);
    expect_wake(change_edge + CODE_EDGES + (1 << bias_exp), {"the count of ", what});
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int start_edge, change_edge, last_change_edge;
  int gated_before;

  initial begin
    // reset test, from time 0
    begin_case("reset_test");
    #(SAMPLE);
    count_unknown("time 0, rst_n low");
    check_levels(SLEEP_LEVELS, "rst_n low from time 0");
    check(code === 4'd0, "code cleared from time 0");
    watch_unknown = 1'b1;
    repeat (3) @(posedge clk);
    #(SAMPLE);
    count_unknown("rst_n low, sleep high, clock running");
    sleep = 1'b0;
    ib_code = 4'd9;
    expect_quiet(SLEEP_LEVELS, "reset with new pins", 1'b1);
    count_unknown("rst_n low, sleep low, pins changed");
    ib_code = 4'd0;
    end_case();

    // release of rst_n with the code equal to the cleared register
    begin_case("release_exp_3");
    release_reset(start_edge);
    expect_count(start_edge + START_EDGES, 3, "release");
    expect_wake(start_edge + START_EDGES + 8, "the count of the release");
    check(code === 4'd0, "code stays 0");
    end_case();

    begin_case("code_in_active");
    code_in_active(4'd5, "code_in_active");
    end_case();

    begin_case("code_in_sleep");
    fall_asleep();
    clear_records();
    change_code(4'd10, change_edge);
    wait_edge(change_edge + CODE_EDGES);
    check_code_taken(change_edge, 4'd10, "code_in_sleep");
    check(bank.channel_sleep === 1'b1, "SLEEP held");
    expect_count(change_edge + CODE_EDGES, 3, "code_in_sleep");
    check(pd_rises == 0 && pd_falls == 0, "outputs steady in SLEEP");
    expect_quiet(SLEEP_LEVELS, "SLEEP after the count");
    wake_up();
    end_case();

    begin_case("sleep_rises_in_count");
    clear_records();
    change_code(4'd6, change_edge);
    wait_edge(change_edge + CODE_EDGES + 3);
    sleep = 1'b1;
    #(SAMPLE);
    check_levels(SLEEP_LEVELS, "SLEEP as sleep rises in the count");
    expect_count(change_edge + CODE_EDGES, 3, "sleep_rises_in_count");
    check(bank.channel_sleep === 1'b1, "SLEEP held by sleep after the count");
    expect_quiet(SLEEP_LEVELS, "SLEEP after the count");
    wake_up();
    end_case();

    begin_case("sleep_falls_in_count");
    fall_asleep();
    clear_records();
    change_code(4'd3, change_edge);
    wait_edge(change_edge + CODE_EDGES + 4);
    #(DRIVE - SAMPLE) sleep = 1'b0;
    expect_count(change_edge + CODE_EDGES, 3, "sleep_falls_in_count");
    expect_wake(change_edge + CODE_EDGES + 8, "the count with sleep low");
    end_case();

    // code change with the shortest count, then rst_n and a release
    begin_case("exp_0");
    bias_exp = 4'd0;
    code_in_active(4'd12, "exp_0");
    assert_reset("ACTIVE");
    clear_records();
    release_reset(start_edge);
    wait_edge(start_edge + CODE_EDGES);
    check_code_taken(start_edge, 4'd12, "release with code 12");
    expect_count(start_edge + CODE_EDGES, 0, "release with code 12");
    expect_wake(start_edge + CODE_EDGES + 1, "the release");
    end_case();

    // the product's count, after rst_n and after a code change
    begin_case("exp_15");
    bias_exp = 4'd15;
    assert_reset("ACTIVE");
    ib_code = 4'd0;
    clear_records();
    release_reset(start_edge);
    expect_count(start_edge + START_EDGES, 15, "release");
    expect_wake(start_edge + START_EDGES + 32768, "the count of the release");
    code_in_active(4'd15, "exp_15");
    bias_exp = 4'd3;
    end_case();

    // one bit at a time, faster than the clock, across two edges
    begin_case("bits_within_a_cycle");
    clear_records();
    change_code(4'b1110, change_edge);
    #30.0 ib_code = 4'b1100;
    #30.0 ib_code = 4'b1000;
    #30.0 ib_code = 4'b0000;
    last_change_edge = edge_of($realtime);
    wait_edge(last_change_edge + CODE_EDGES);
    check_code_taken(last_change_edge, 4'b0000, "bits_within_a_cycle");
    check(code_changes >= 2, "code passes a value on the way");
    expect_count(last_change_edge + CODE_EDGES, 3, "bits_within_a_cycle");
    expect_wake(last_change_edge + CODE_EDGES + 8, "the count of the last bit");
    check(pd_rises == 1, "one SLEEP for the whole change");
    end_case();

    // one bit at a time, one and a half cycles apart
    begin_case("bits_across_cycles");
    clear_records();
    change_code(4'b0001, change_edge);
    for (int step = 1; step < 4; step++)
      #(1.5 * PERIOD) ib_code = {ib_code[2:0], 1'b1};
    last_change_edge = edge_of($realtime);
    wait_edge(last_change_edge + CODE_EDGES);
    check_code_taken(last_change_edge, 4'b1111, "bits_across_cycles");
    check(code_changes == 4, "code takes every step");
    expect_count(last_change_edge + CODE_EDGES, 3, "bits_across_cycles");
    expect_wake(last_change_edge + CODE_EDGES + 8, "the count of the last bit");
    check(pd_rises == 1, "one SLEEP for the whole change");
    end_case();

    // one bit at a time, each step inside the count of the one before
    begin_case("bits_inside_the_count");
    clear_records();
    change_code(4'b1110, change_edge);
    repeat (5) @(posedge clk);
    #(DRIVE) ib_code = 4'b1100;
    repeat (6) @(posedge clk);
    #(DRIVE) ib_code = 4'b1000;
    last_change_edge = edge_of($realtime);
    wait_edge(last_change_edge + CODE_EDGES);
    check_code_taken(last_change_edge, 4'b1000, "bits_inside_the_count");
    check(code_changes == 3, "code takes every step");
    expect_count(last_change_edge + CODE_EDGES, 3, "bits_inside_the_count");
    expect_wake(last_change_edge + CODE_EDGES + 8, "the count of the last bit");
    check(pd_rises == 1, "one SLEEP for the whole change");
    end_case();

    // pin pulses between two rising edges leave the register alone
    begin_case("pin_pulse");
    clear_records();
    gated_before = bank_edges;
    after_edge(change_edge);
    ib_code = 4'b1001;
    #5.0 ib_code = 4'b1000;
    #(PERIOD / 2 - 5.0) ib_code = 4'b0111;
    #5.0 ib_code = 4'b1000;
    expect_quiet(ACTIVE_LEVELS, "ACTIVE after pin pulses");
    check(bank_edges == gated_before, "no gated edge from the pulses");
    check(code_changes == 0 && pd_rises == 0, "no code change and no SLEEP from the pulses");
    end_case();

    // rst_n in the middle of a count, then a release with the pins away from 0
    begin_case("rst_n_in_count");
    clear_records();
    change_code(4'b0110, change_edge);
    wait_edge(change_edge + CODE_EDGES + 4);
    assert_reset("the count");
    clear_records();
    release_reset(start_edge);
    wait_edge(start_edge + CODE_EDGES);
    check_code_taken(start_edge, 4'b0110, "release with code 6");
    expect_count(start_edge + CODE_EDGES, 3, "release with code 6");
    expect_wake(start_edge + CODE_EDGES + 8, "the count of the release");
    fall_asleep();
    end_case();

    // summary
    case_name = "summary";
    check(reset_points == RESET_POINTS,
          $sformatf("reset test made %0d of its %0d unknown counts", reset_points, RESET_POINTS));
    $display("bank_sequencer_tb: %0d checks in %0d cases, %0d reset points", checks, cases, reset_points);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #(TIME_LIMIT);
    $fatal(1, "bank_sequencer_tb: no summary after %.0f us in case %s", TIME_LIMIT * 1.0e-3, case_name);
  end

endmodule
