// LEAF real-number model: sample-and-hold buffer of the 10-bit SAR ADC.
//
// The model steps its state by dt, as the equations below read. Every figure comes from a file
// that the model bench writes from transistor runs at one corner (+leaf_params=FILE); nothing is
// typed in here. Time in seconds, voltages in volts.
//
//   switch, track:   dVh/dt  = (VIN - Vh) / ((Rsource + Ron(Vh)) * Chold)
//   switch, opens:   Vh     += pedestal(Vh) + kick(Vh, lag) + kT/C noise,   lag = Vh - Vout at the CLK edge
//   follower:        e       = Vh + offset(Vh) - Vout
//                    dX/dt   = wu * b * e,  limited to [-SRdown * b, +SRup * b]
//                    dVout/dt = w2 * b * (X - Vout)
//   bias:            b = 0 in power-down; after EN rises, db/dt = (1 - b) / tau_wake
//
// The loop's crossover wc and phase margin PM give the two poles of an integrator with a second
// pole w2:  PM = 90 - atan(wc / w2), so  w2 = wc * tan(PM)  and  wu = wc * sqrt(1 + (wc / w2)^2).
// offset(V) is the follower's static transfer from .dc (finite gain and offset together), so the
// integrator has no DC error of its own. kick(V, lag) is a table in the level and, at each level,
// in the lag: straight lines between its points, and the end values beyond them. RANGE selects the
// slow-range figures, which the bench measures with every bias current divided by 8.
//
// Noise is an estimate from .noise (ngspice has no periodic noise analysis): kT/C of the hold node
// frozen at each sampling edge, and the follower's output noise redrawn at each edge, both from a
// fixed seed. +leaf_noise=0 turns both off, as in ngspice's silent transient.

`timescale 1ns / 1fs

module leaf_model #(
    parameter real DT = 20e-12,     // time step, s
    parameter real RSOURCE = 100.0  // impedance of the source driving VIN, ohm (the application's)
) (
    input  real  vin,    // source voltage behind RSOURCE, V
    input  logic clk,    // high tracks, the falling edge samples
    input  logic range,  // high: 10 MS/s figures, low: 1 MS/s figures
    input  logic en,     // high: active, low: power-down
    output real  vout    // held output, V
);
  localparam int FAST = 0, SLOW = 1;
  localparam real PI = 3.14159265358979;

  // FIGURES FROM THE MODEL BENCH
  real vdd, clk_to_switch, c_hold, tau_wake, noise_hold;
  real ugf[2], pm[2], slew_up[2], slew_down[2], noise_amp[2];

  // Tables: RON, PEDESTAL, OFFSET_FAST, OFFSET_SLOW, each rising in x.
  localparam int RON = 0, PEDESTAL = 1, OFFSET = 2, TABLES = 4, POINTS = 128;
  real table_x[TABLES][POINTS], table_y[TABLES][POINTS];
  int  table_n[TABLES];
  // Kick of each range: levels rising, and at each level its lags rising, with the kick at each.
  localparam int LEVELS = 32, LAGS = 8;
  real kick_level[2][LEVELS], kick_lag[2][LEVELS][LAGS], kick_v[2][LEVELS][LAGS];
  int  kick_levels[2], kick_lags[2][LEVELS];

  // STATE
  real vh;         // hold node
  real x;          // first stage, referred to the output
  real vout_clean; // output without the noise estimate
  real b;          // bias, share of its steady value
  real lag;        // Vh - Vout at the last sampling edge
  real noise;      // the follower's output noise, drawn at each sampling edge
  real offset, offset_at;  // offset(Vh), and the Vh it was read at
  int  offset_range;
  real w2[2], wu[2];  // second pole and integrator, rad/s
  real pole_decay[2], wake_decay;  // exp(-w2 DT) and exp(-DT / tau_wake)
  logic phi;       // switch closed
  bit noisy;
  int seed;

  // ---------------------------------------------------------------- equations
  function automatic real lookup(input int k, input real v);  // straight lines between points
    int low = 0, high = table_n[k] - 1, middle;
    if (v <= table_x[k][low]) return table_y[k][low];
    if (v >= table_x[k][high]) return table_y[k][high];
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (v < table_x[k][middle]) high = middle; else low = middle;
    end
    return table_y[k][low] + (table_y[k][high] - table_y[k][low]) * (v - table_x[k][low])
           / (table_x[k][high] - table_x[k][low]);
  endfunction

  function automatic real kick_row(input int r, input int j, input real lag);  // one level, in the lag
    int i, n = kick_lags[r][j];
    if (lag <= kick_lag[r][j][0]) return kick_v[r][j][0];
    if (lag >= kick_lag[r][j][n-1]) return kick_v[r][j][n-1];
    for (i = 1; lag > kick_lag[r][j][i]; i++) ;
    return kick_v[r][j][i-1] + (kick_v[r][j][i] - kick_v[r][j][i-1]) * (lag - kick_lag[r][j][i-1])
           / (kick_lag[r][j][i] - kick_lag[r][j][i-1]);
  endfunction

  function automatic real kick(input int r, input real v, input real lag);  // between two levels' rows
    int j, n = kick_levels[r];
    real w;
    if (v <= kick_level[r][0]) return kick_row(r, 0, lag);
    if (v >= kick_level[r][n-1]) return kick_row(r, n - 1, lag);
    for (j = 1; v > kick_level[r][j]; j++) ;
    w = (v - kick_level[r][j-1]) / (kick_level[r][j] - kick_level[r][j-1]);
    return (1 - w) * kick_row(r, j - 1, lag) + w * kick_row(r, j, lag);
  endfunction

  function automatic real clamp(input real v, input real low, input real high);
    return v < low ? low : (v > high ? high : v);
  endfunction

  function automatic real gauss();  // unit normal, fixed seed
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic step();
    int r = range ? FAST : SLOW;
    real e, dx;
    if (b < 1.0 || !en) begin
      b = en ? 1.0 - (1.0 - b) * wake_decay : 0.0;
      if (b > 1.0 - 1e-12) b = 1.0;  // awake
    end
    if (phi)
      vh = vin + (vh - vin) * $exp(-DT / ((RSOURCE + lookup(RON, vh)) * c_hold));
    if (vh != offset_at || r != offset_range) begin  // the offset table only where Vh moved
      offset = lookup(OFFSET + r, vh);
      offset_at = vh;
      offset_range = r;
    end
    e = vh + offset - vout_clean;
    dx = clamp(wu[r] * b * e * DT, -slew_down[r] * b * DT, slew_up[r] * b * DT);
    x = x + dx;
    vout_clean = x + (vout_clean - x) * (b == 1.0 ? pole_decay[r] : $exp(-w2[r] * b * DT));
    vout = vout_clean + noise;
  endtask

  // SAMPLING EDGE
  // lag is read at the CLK edge, as the bench reads it; the switch opens clk_to_switch later.
  always @(negedge clk) begin
    lag = vh - vout_clean;
    #(clk_to_switch * 1e9);
    if (phi) begin
      phi = 0;
      vh = vh + lookup(PEDESTAL, vh) + kick(range ? FAST : SLOW, vh, lag)
           + (noisy ? noise_hold * gauss() : 0.0);
    end
    noise = noisy ? noise_amp[range ? FAST : SLOW] * gauss() : 0.0;
  end

  always @(posedge clk) begin
    #(clk_to_switch * 1e9);
    phi = en;
  end

  always @(negedge en) phi = 0;

  // ---------------------------------------------------------------- figures
  task automatic load(input string path);
    int f, n, k, r, j;
    string key;
    real v, y, z, wc;
    bit [31:0] seen;
    f = $fopen(path, "r");
    if (f == 0) $fatal(1, "leaf_model: cannot open %s", path);
    seen = 0;
    for (k = 0; k < TABLES; k++) table_n[k] = 0;
    for (r = FAST; r <= SLOW; r++) kick_levels[r] = 0;
    while (!$feof(f)) begin
      n = $fscanf(f, "%s", key);
      k = key == "ron_ohm" ? RON : key == "pedestal_v" ? PEDESTAL :
          key == "offset_fast_v" ? OFFSET + FAST : key == "offset_slow_v" ? OFFSET + SLOW : -1;
      r = key == "kick_fast_v" ? FAST : key == "kick_slow_v" ? SLOW : -1;
      if (n != 1) begin
        if (!$feof(f)) $fatal(1, "leaf_model: %s: unreadable line", path);
      end
      else if (r >= 0) begin
        // kick row: level, lag, kick; a new level after the last one's lags
        if ($fscanf(f, "%f %f %f\n", v, y, z) != 3) $fatal(1, "leaf_model: %s: %s needs level, lag and kick", path, key);
        j = kick_levels[r] - 1;
        if (j < 0 || v != kick_level[r][j]) begin
          if (j >= 0 && v < kick_level[r][j]) $fatal(1, "leaf_model: %s: %s does not rise at level %g", path, key, v);
          if (j == LEVELS - 1) $fatal(1, "leaf_model: %s: %s has over %0d levels", path, key, LEVELS);
          j++;
          kick_levels[r]++;
          kick_level[r][j] = v;
          kick_lags[r][j] = 0;
        end
        if (kick_lags[r][j] == LAGS) $fatal(1, "leaf_model: %s: %s has over %0d lags at %g", path, key, LAGS, v);
        if (kick_lags[r][j] > 0 && y <= kick_lag[r][j][kick_lags[r][j]-1])
          $fatal(1, "leaf_model: %s: %s does not rise in the lag at level %g", path, key, v);
        kick_lag[r][j][kick_lags[r][j]] = y;
        kick_v[r][j][kick_lags[r][j]] = z;
        kick_lags[r][j]++;
      end
      else if (k >= 0) begin
        // table row: x, y
        if ($fscanf(f, "%f %f\n", v, y) != 2) $fatal(1, "leaf_model: %s: %s needs x and y", path, key);
        if (table_n[k] == POINTS) $fatal(1, "leaf_model: %s: %s has over %0d points", path, key, POINTS);
        if (table_n[k] > 0 && v <= table_x[k][table_n[k]-1])
          $fatal(1, "leaf_model: %s: %s does not rise at x = %g", path, key, v);
        table_x[k][table_n[k]] = v;
        table_y[k][table_n[k]] = y;
        table_n[k]++;
      end
      else begin
        if ($fscanf(f, "%f\n", v) != 1) $fatal(1, "leaf_model: %s: %s has no number", path, key);
        if (key == "vdd_v") begin vdd = v;              seen[0] = 1; end
        else if (key == "clk_to_switch_s") begin clk_to_switch = v;    seen[1] = 1; end
        else if (key == "c_hold_f") begin c_hold = v;           seen[2] = 1; end
        else if (key == "tau_wake_s") begin tau_wake = v;         seen[3] = 1; end
        else if (key == "noise_hold_v") begin noise_hold = v;       seen[4] = 1; end
        else if (key == "ugf_fast_hz") begin ugf[FAST] = v;        seen[5] = 1; end
        else if (key == "pm_fast_deg") begin pm[FAST] = v;         seen[6] = 1; end
        else if (key == "slew_up_fast") begin slew_up[FAST] = v;    seen[7] = 1; end
        else if (key == "slew_down_fast") begin slew_down[FAST] = v;  seen[8] = 1; end
        else if (key == "noise_fast_v") begin noise_amp[FAST] = v;  seen[9] = 1; end
        else if (key == "ugf_slow_hz") begin ugf[SLOW] = v;        seen[10] = 1; end
        else if (key == "pm_slow_deg") begin pm[SLOW] = v;         seen[11] = 1; end
        else if (key == "slew_up_slow") begin slew_up[SLOW] = v;    seen[12] = 1; end
        else if (key == "slew_down_slow") begin slew_down[SLOW] = v;  seen[13] = 1; end
        else if (key == "noise_slow_v") begin noise_amp[SLOW] = v;  seen[14] = 1; end
        else $fatal(1, "leaf_model: %s: unknown figure %s", path, key);
      end
    end
    $fclose(f);
    if (seen != 32'h7fff) $fatal(1, "leaf_model: %s: figures missing (mask %h)", path, seen);
    for (k = 0; k < TABLES; k++)
      if (table_n[k] < 2) $fatal(1, "leaf_model: %s: table %0d has %0d points, 2 needed", path, k, table_n[k]);
    for (r = FAST; r <= SLOW; r++) begin
      if (kick_levels[r] < 1) $fatal(1, "leaf_model: %s: no kick of range %0d", path, r);
      for (j = 0; j < kick_levels[r]; j++)
        if (kick_lags[r][j] < 2) $fatal(1, "leaf_model: %s: kick of range %0d has %0d lags at %g, 2 needed",
                                        path, r, kick_lags[r][j], kick_level[r][j]);
    end
    for (r = FAST; r <= SLOW; r++) begin
      if (!(ugf[r] > 0 && pm[r] > 0 && pm[r] < 90 && slew_up[r] > 0 && slew_down[r] > 0))
        $fatal(1, "leaf_model: %s: loop or slew figures out of range", path);
      wc = 2 * PI * ugf[r];
      w2[r] = wc * $tan(pm[r] * PI / 180);
      wu[r] = wc * $sqrt(1 + (wc / w2[r]) ** 2);
      pole_decay[r] = $exp(-w2[r] * DT);
    end
    wake_decay = $exp(-DT / tau_wake);
    if (!(c_hold > 0 && tau_wake > 0 && clk_to_switch >= 0))
      $fatal(1, "leaf_model: %s: hold, wake or delay figure out of range", path);
  endtask

  initial begin
    string path;
    if (!$value$plusargs("leaf_params=%s", path)) $fatal(1, "leaf_model: no +leaf_params=FILE");
    if (!$value$plusargs("leaf_noise=%d", noisy)) noisy = 1;
    if (!$value$plusargs("leaf_seed=%d", seed)) seed = 1;
    load(path);
    #0.001;
    // start as the transistor benches do: tracking, settled at the input
    vh = vin;
    x = vin + lookup(OFFSET + (range ? FAST : SLOW), vin);
    vout_clean = x;
    noise = 0.0;
    offset_at = -1.0e9;
    vout = x;
    b = en;
    phi = clk && en;
    forever begin
      #(DT * 1e9);
      step();
    end
  end
endmodule
