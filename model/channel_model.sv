// -----------------------------------------------------------------------------
// channel_model.sv    real-number model of the transimpedance channel
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

// i_in is the current into the pin in, so a positive i_in drives out down.
// The parameters come from the block simulations of the model bench, read at
// time 0 from the file named by the plusarg +channel_params=FILE.

module channel_model (
    input  real  i_in,
    input  logic pd,
    input  logic reset,
    input  logic boost,
    output real  out,
    output real  v_in
);

  localparam real STEP = 1.0e-9;
  localparam real PI   = 3.14159265358979;
  localparam int  ROWS = 20001;

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  real vdd;            // V
  real i_b;            // A, generator current of the pr table
  real cf;             // F
  real cin;            // F, in to ground besides Cf
  real gbw;            // Hz
  real n_div;          // divider ratio 1 + 2 R1/R2
  real r1;             // Ohm
  real r_reset;        // Ohm
  real vdiv;           // V, R2/R3 Thevenin voltage at vp
  real vcm_dc;         // V
  real tau_cm;         // s, vcm filter
  real tau_cm_bypass;  // s, vcm filter bypassed
  real k_boost;        // generator current multiplier in boost

  real pr_v [0:ROWS-1];     // V across the pseudo-resistor, vp - in
  real pr_i [0:ROWS-1];     // A from vp into in at I_B
  real ota_d [0:ROWS-1];    // V, in - vcm
  real ota_out [0:ROWS-1];  // V, static output into its load
  int  pr_rows, ota_rows;
  real pr_step, ota_step;

  // derived
  real g1, g23, a0, tau_ota;
  real v0;              // pseudo-resistor voltage at zero current
  real g_reset;         // S, reset switch closed
  real weight_cm, weight_cm_bypass, weight_ota;  // share of a step's way to each pole's target
  real vcm, vp, scale, g_div, g_switch, i_pr, i_switch, out_next;
  real lag;             // V, in - vcm through the OTA's pole
  real lag_min, lag_max; // V, where the static curve reaches its rails
  real out_dc, in_dc;   // DC point with no input
  real req;             // Ohm, slope of the DC point over +-20 pA
  bit  loaded = 1'b0;
  bit  control_unknown = 1'b0;

  // ---------------------------------------------------------------------------
  // Table lookups, linear between rows, held at the ends
  // ---------------------------------------------------------------------------

  function automatic real pr_at(input real v);
    real position;
    int  k;
    position = (v - pr_v[0]) / pr_step;
    if (position <= 0.0) return pr_i[0];
    if (position >= pr_rows - 1) return pr_i[pr_rows - 1];
    k = $rtoi(position);
    return pr_i[k] + (position - k) * (pr_i[k + 1] - pr_i[k]);
  endfunction

  function automatic real ota_at(input real d);
    real position;
    int  k;
    position = (d - ota_d[0]) / ota_step;
    if (position <= 0.0) return ota_out[0];
    if (position >= ota_rows - 1) return ota_out[ota_rows - 1];
    k = $rtoi(position);
    return ota_out[k] + (position - k) * (ota_out[k + 1] - ota_out[k]);
  endfunction

  // ---------------------------------------------------------------------------
  // DC point for a steady input current
  // ---------------------------------------------------------------------------
  // At DC Cf carries nothing, so the pseudo-resistor takes all of i_in:
  //   PR(V) = -i_in,  vp = in + V,  out = N vp - (N - 1) vdiv,  out = OTA(in - vcm)

  function automatic real pr_voltage(input real current);
    real low, high, middle;
    low  = pr_v[0];
    high = pr_v[pr_rows - 1];
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (pr_at(middle) < current) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real dc_offset(input real v_pr);
    real low, high, middle;
    low  = ota_d[0];
    high = ota_d[ota_rows - 1];
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (ota_at(middle) > n_div * (vcm_dc + middle + v_pr) - (n_div - 1.0) * vdiv) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  function automatic real dc_out(input real current);
    return ota_at(dc_offset(pr_voltage(-current)));
  endfunction

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  task automatic add_row(input string name, input real x, input real y);
    if (name == "pr") begin
      if (pr_rows >= ROWS) $fatal(1, "channel_model: more than %0d pr rows", ROWS);
      pr_v[pr_rows] = x;
      pr_i[pr_rows] = y;
      pr_rows++;
    end else begin
      if (ota_rows >= ROWS) $fatal(1, "channel_model: more than %0d ota rows", ROWS);
      ota_d[ota_rows] = x;
      ota_out[ota_rows] = y;
      ota_rows++;
    end
  endtask

  function automatic real grid_step(input string name, input int rows, input real first,
                                    input real second, input real last);
    real step;
    if (rows < 3) $fatal(1, "channel_model: table %s has %0d rows", name, rows);
    step = second - first;
    if (!(step > 0.0)) $fatal(1, "channel_model: table %s does not rise", name);
    if (last - first - (rows - 1) * step > 1e-3 * step ||
        last - first - (rows - 1) * step < -1e-3 * step)
      $fatal(1, "channel_model: table %s is not on a uniform grid", name);
    return step;
  endfunction

  task automatic read_parameters;
    string path, line, key;
    real   x, y;
    int    fd, items, index;
    bit    [12:0] seen;

    if (!$value$plusargs("channel_params=%s", path))
      $fatal(1, "channel_model: no +channel_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "channel_model: cannot open %s", path);

    seen = '0;
    pr_rows = 0;
    ota_rows = 0;
    while ($fgets(line, fd) != 0) begin
      items = $sscanf(line, "%s %g %g", key, x, y);
      if (items <= 0 || key.substr(0, 0) == "#") continue;
      if (key.len() > 4 && key.substr(0, 3) == "ref_") continue;

      if (key == "pr" || key == "ota") begin
        if (items != 3) $fatal(1, "channel_model: bad row in %s: %s", path, line);
        add_row(key, x, y);
        continue;
      end
      if (items != 2) $fatal(1, "channel_model: bad line in %s: %s", path, line);

      if      (key == "vdd")             begin vdd           = x; index =  0; end
      else if (key == "i_b")             begin i_b           = x; index =  1; end
      else if (key == "cf")              begin cf            = x; index =  2; end
      else if (key == "cin")             begin cin           = x; index =  3; end
      else if (key == "gbw")             begin gbw           = x; index =  4; end
      else if (key == "n_div")           begin n_div         = x; index =  5; end
      else if (key == "r1")              begin r1            = x; index =  6; end
      else if (key == "r_reset")         begin r_reset       = x; index =  7; end
      else if (key == "vdiv")            begin vdiv          = x; index =  8; end
      else if (key == "vcm_dc")          begin vcm_dc        = x; index =  9; end
      else if (key == "tau_cm")          begin tau_cm        = x; index = 10; end
      else if (key == "tau_cm_bypass")   begin tau_cm_bypass = x; index = 11; end
      else if (key == "k_boost")         begin k_boost       = x; index = 12; end
      else $fatal(1, "channel_model: unknown item %s in %s", key, path);
      if (seen[index]) $fatal(1, "channel_model: %s given twice in %s", key, path);
      seen[index] = 1'b1;
    end
    $fclose(fd);

    if (!(&seen)) $fatal(1, "channel_model: %s holds %0d of the 13 scalars", path, $countones(seen));
    if (!(vdd > 0.5 && cf > 0.0 && cin >= 0.0 && gbw > 0.0 && n_div > 1.0 && r1 > 0.0 &&
          r_reset > 0.0 && tau_cm > 0.0 && tau_cm_bypass > 0.0 && k_boost >= 1.0 && i_b > 0.0))
      $fatal(1, "channel_model: a scalar in %s is out of its range", path);
    pr_step  = grid_step("pr", pr_rows, pr_v[0], pr_v[1], pr_v[pr_rows - 1]);
    ota_step = grid_step("ota", ota_rows, ota_d[0], ota_d[1], ota_d[ota_rows - 1]);
  endtask

  // ---------------------------------------------------------------------------
  // Set-up
  // ---------------------------------------------------------------------------

  initial begin
    read_parameters();

    g1      = 1.0 / r1;
    g23     = (n_div - 1.0) / r1;
    g_reset = 1.0 / r_reset;

    weight_cm        = 1.0 - $exp(-STEP / tau_cm);
    weight_cm_bypass = 1.0 - $exp(-STEP / tau_cm_bypass);

    v0     = pr_voltage(0.0);
    in_dc  = vcm_dc + dc_offset(v0);
    out_dc = ota_at(in_dc - vcm_dc);
    req    = (dc_out(-20e-12) - dc_out(20e-12)) / 40e-12;

    // single pole, low-frequency gain from the static curve at the DC point
    a0 = (ota_at(in_dc - vcm_dc - 2.0 * ota_step) - ota_at(in_dc - vcm_dc + 2.0 * ota_step))
         / (4.0 * ota_step);
    if (!(a0 > 1.0)) $fatal(1, "channel_model: OTA gain %g at the DC point", a0);
    tau_ota    = a0 / (2.0 * PI * gbw);
    weight_ota = 1.0 - $exp(-STEP / tau_ota);

    // The pole's state stops where the output stage has reached a rail,
    // within 1 % of vdd, as the OTA's inner nodes do, so it never winds up.
    lag_min = ota_d[0];
    for (int k = 0; k < ota_rows && ota_out[k] >= ota_out[0] - 0.01 * vdd; k++) lag_min = ota_d[k];
    lag_max = ota_d[ota_rows - 1];
    for (int k = ota_rows - 1; k >= 0 && ota_out[k] <= ota_out[ota_rows - 1] + 0.01 * vdd; k--)
      lag_max = ota_d[k];
    if (!(lag_min < in_dc - vcm_dc && in_dc - vcm_dc < lag_max))
      $fatal(1, "channel_model: the DC point lies outside the OTA's range");

    start_at(0.0);
    loaded = 1'b1;
  end

  // States at the DC point of a steady input current, ACTIVE. A testbench
  // may call this to skip the slow settling of the pseudo-resistor.
  task automatic start_at(input real current);
    v_in = vcm_dc + dc_offset(pr_voltage(-current));
    lag  = v_in - vcm_dc;
    out  = ota_at(lag);
    vcm  = vcm_dc;
  endtask

  // ---------------------------------------------------------------------------
  // Time step
  // ---------------------------------------------------------------------------

  always #1 if (loaded) begin
    if ((^{pd, reset, boost}) === 1'bx) control_unknown = 1'b1;

    scale = boost ? k_boost : 1.0;

    // common mode, held by its filter capacitor while the divider is off
    if (!pd) vcm = vcm + (vcm_dc - vcm) * (reset ? weight_cm_bypass : weight_cm);

    // divider with the R2 and R3 legs open in power-down, reset switch to in
    g_div    = pd ? 0.0 : g23;
    g_switch = reset ? g_reset : 0.0;
    vp       = (g1 * out + g_div * vdiv + g_switch * v_in) / (g1 + g_div + g_switch);

    i_pr     = scale * pr_at(vp - v_in);
    i_switch = g_switch * (vp - v_in);

    // OTA as one pole ahead of its static curve, so that the rails limit
    // out and not the input; output parked at vss in power-down
    if (pd) begin
      lag      = lag_max;
      out_next = 0.0;
    end else begin
      lag      = lag + (v_in - vcm - lag) * weight_ota;
      lag      = lag < lag_min ? lag_min : lag > lag_max ? lag_max : lag;
      out_next = ota_at(lag);
    end

    // in: (cin + cf) dv_in/dt = i_in + i_pr + i_switch + cf dout/dt
    v_in = v_in + (STEP * (i_in + i_pr + i_switch) + cf * (out_next - out)) / (cin + cf);
    out  = out_next;
  end

endmodule
