// Runs the LEAF model on a stimulus file and writes one line per sample:
//   edge_s input_v held_v lag_v
// as the transistor benches read them: the source voltage at the falling CLK edge, and VOUT at
// the next rising edge; and the model's lag at the edge (hold node minus VOUT), which its kick reads. Stimulus file (+stim=FILE), one "name value..." a line:
//   clock FALL_S LOW_S PERIOD_S   CLK starts high and first falls at FALL_S
//   range 1|0                     RANGE pin
//   stop STOP_S                   end of the run
//   tone OFFSET_V AMPLITUDE_V FREQUENCY_HZ   or   pwl T_S V   (one line a point, rising in time)
// +out=FILE names the output. DT and RSOURCE are set when compiling (iverilog -P).

`timescale 1ns / 1fs

module leaf_model_tb #(
    parameter real DT = 20e-12,
    parameter real RSOURCE = 100.0
);
  localparam int POINTS = 200000;
  localparam real PI = 3.14159265358979;

  real vin, vout;
  logic clk = 1, range = 1, en = 1;

  leaf_model #(.DT(DT), .RSOURCE(RSOURCE)) dut (.vin(vin), .clk(clk), .range(range), .en(en), .vout(vout));

  real fall, low, period, stop;
  real offset, amplitude, frequency;
  bit tone;
  real pwl_t[POINTS], pwl_v[POINTS];
  int points, at;
  int out;
  real t_edge, input_at_edge;
  bit sampled = 0;

  function automatic real source(input real t);
    if (tone) return offset + amplitude * $sin(2 * PI * frequency * t);
    while (at < points - 1 && pwl_t[at + 1] <= t) at++;
    if (at == points - 1 || t <= pwl_t[0]) return t <= pwl_t[0] ? pwl_v[0] : pwl_v[points - 1];
    return pwl_v[at] + (pwl_v[at + 1] - pwl_v[at]) * (t - pwl_t[at]) / (pwl_t[at + 1] - pwl_t[at]);
  endfunction

  task automatic read_stimulus(input string path);
    int f, n;
    string key;
    real a, b, c;
    bit [3:0] seen = 0;
    f = $fopen(path, "r");
    if (f == 0) $fatal(1, "leaf_model_tb: cannot open %s", path);
    points = 0;
    tone = 0;
    while (!$feof(f)) begin
      n = $fscanf(f, "%s", key);
      if (n != 1) begin
        if (!$feof(f)) $fatal(1, "leaf_model_tb: %s: unreadable line", path);
      end
      else if (key == "clock") begin
        if ($fscanf(f, "%f %f %f\n", a, b, c) != 3) $fatal(1, "leaf_model_tb: clock needs three times");
        fall = a; low = b; period = c; seen[0] = 1;
      end
      else if (key == "range") begin
        if ($fscanf(f, "%f\n", a) != 1) $fatal(1, "leaf_model_tb: range needs 1 or 0");
        range = a > 0.5; seen[1] = 1;
      end
      else if (key == "stop") begin
        if ($fscanf(f, "%f\n", a) != 1) $fatal(1, "leaf_model_tb: stop needs a time");
        stop = a; seen[2] = 1;
      end
      else if (key == "tone") begin
        if ($fscanf(f, "%f %f %f\n", a, b, c) != 3) $fatal(1, "leaf_model_tb: tone needs three figures");
        offset = a; amplitude = b; frequency = c; tone = 1; seen[3] = 1;
      end
      else if (key == "pwl") begin
        if ($fscanf(f, "%f %f\n", a, b) != 2) $fatal(1, "leaf_model_tb: pwl needs a time and a level");
        if (points == POINTS) $fatal(1, "leaf_model_tb: over %0d pwl points", POINTS);
        if (points > 0 && a <= pwl_t[points - 1]) $fatal(1, "leaf_model_tb: pwl time %g does not rise", a);
        pwl_t[points] = a; pwl_v[points] = b; points++; seen[3] = 1;
      end
      else $fatal(1, "leaf_model_tb: %s: unknown line %s", path, key);
    end
    $fclose(f);
    if (seen != 4'hf) $fatal(1, "leaf_model_tb: %s lacks clock, range, stop or a source", path);
    if (tone && points > 0) $fatal(1, "leaf_model_tb: %s has both a tone and pwl points", path);
    if (!(low > 0 && low < period && fall > 0 && stop > fall)) $fatal(1, "leaf_model_tb: bad clock");
  endtask

  initial begin
    string stim, path;
    if (!$value$plusargs("stim=%s", stim)) $fatal(1, "leaf_model_tb: no +stim=FILE");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "leaf_model_tb: no +out=FILE");
    read_stimulus(stim);
    at = 0;
    vin = source(0);
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "leaf_model_tb: cannot write %s", path);
    fork
      forever begin
        #(DT * 1e9);
        vin = source($realtime * 1e-9);
      end
      begin
        #(fall * 1e9);
        forever begin
          clk = 0;
          #(low * 1e9);
          clk = 1;
          #((period - low) * 1e9);
        end
      end
      begin
        #(stop * 1e9);
        $fclose(out);
        $finish;
      end
    join
  end

  always @(negedge clk) begin
    t_edge = $realtime * 1e-9;
    input_at_edge = vin;
    sampled = 1;
  end

  always @(posedge clk) if (sampled) $fwrite(out, "%.12e %.9f %.9f %.9f\n", t_edge, input_at_edge, vout, dut.lag);
endmodule
