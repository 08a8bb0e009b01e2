// Real-number model of the Crucal analog core: sampling, bridge DAC, pump and comparator.

`timescale 1ns/1ps

module crucal_model #(
  parameter real DECISION_NS = 3.0,
  parameter int  MAX_PUMP_STEPS = 1024
) (
  input  logic       smp,          // the sampling instant is the rst_top edge
  input  logic       rst_top,
  input  logic       cal_en,
  input  logic       pump,
  input  logic       cmp_clk,
  input  logic [9:0] up,
  input  logic [9:0] dn,
  input  real        vin,          // VINP - VINN, V
  input  real        vin_slope,    // V/s
  output logic       cmp_p,
  output logic       cmp_n
);

  // PARAMETERS
  real vdda;
  real input_gain;                // top-plate residue per volt of held input
  real w [10];                     // top-plate differential step of each pair, V
  real kick [10];                  // comparator input that each pair adds on UP, V
  int  pump_steps;
  real pump_step [MAX_PUMP_STEPS];
  real noise_rms;
  real offset;
  real sample_noise_rms;
  real lag_s;
  real lag_curve_s;
  int  seed;

  // STATE
  real r_stored;                   // top-plate differential residue with every pair at VCM
  int  pulses;                     // pump pulses since the last top release
  real v_held;
  real r_seen;
  logic decision;

  // PARAMETER FILE
  // One "name value" pair a line in SI units, # starts a comment. A name that
  // is missing, unknown or given twice stops the run.
  task automatic read_params(input string file);
    int    fd;
    int    line_number;
    int    fields;
    int    index;
    string line;
    string name;
    string value;
    string rest;
    real   number;
    bit    seen_vdda, seen_gain, seen_noise, seen_offset, seen_sample_noise, seen_lag, seen_lag_curve, seen_seed;
    bit    seen_w [10];
    bit    seen_kick [10];
    bit    seen_step [MAX_PUMP_STEPS];

    seen_vdda = 0; seen_gain = 0; seen_noise = 0; seen_offset = 0; seen_sample_noise = 0;
    seen_lag = 0; seen_lag_curve = 0; seen_seed = 0;
    foreach (seen_w[k]) seen_w[k] = 0;
    foreach (seen_kick[k]) seen_kick[k] = 0;
    foreach (seen_step[k]) seen_step[k] = 0;
    pump_steps = -1;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "crucal_model: cannot open parameter file '%s'", file);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == 8'd10 || line[i] == 8'd13) begin
          line = line.substr(0, i - 1);
          break;
        end

      name = ""; value = ""; rest = "";
      fields = $sscanf(line, "%s %s %s", name, value, rest);
      if (fields <= 0 || name == "")
        continue;
      if (fields != 2 || $sscanf(value, "%f%s", number, rest) != 1)
        $fatal(1, "crucal_model: %s:%0d: cannot parse '%s'", file, line_number, line);

      if (name == "vdda") begin
        if (seen_vdda) $fatal(1, "crucal_model: %s: vdda given twice", file);
        vdda = number; seen_vdda = 1;
      end else if (name == "input_gain") begin
        if (seen_gain) $fatal(1, "crucal_model: %s: input_gain given twice", file);
        input_gain = number; seen_gain = 1;
      end else if (name == "noise_rms") begin
        if (seen_noise) $fatal(1, "crucal_model: %s: noise_rms given twice", file);
        noise_rms = number; seen_noise = 1;
      end else if (name == "offset") begin
        if (seen_offset) $fatal(1, "crucal_model: %s: offset given twice", file);
        offset = number; seen_offset = 1;
      end else if (name == "sample_noise_rms") begin
        if (seen_sample_noise) $fatal(1, "crucal_model: %s: sample_noise_rms given twice", file);
        sample_noise_rms = number; seen_sample_noise = 1;
      end else if (name == "lag_s") begin
        if (seen_lag) $fatal(1, "crucal_model: %s: lag_s given twice", file);
        lag_s = number; seen_lag = 1;
      end else if (name == "lag_curve_s") begin
        if (seen_lag_curve) $fatal(1, "crucal_model: %s: lag_curve_s given twice", file);
        lag_curve_s = number; seen_lag_curve = 1;
      end else if (name == "seed") begin
        if (seen_seed) $fatal(1, "crucal_model: %s: seed given twice", file);
        if (number != $floor(number)) $fatal(1, "crucal_model: %s: seed %s is not an integer", file, value);
        seed = $rtoi(number); seen_seed = 1;
      end else if (name == "pump_steps") begin
        if (pump_steps >= 0) $fatal(1, "crucal_model: %s: pump_steps given twice", file);
        if (number != $floor(number) || number < 1 || number > MAX_PUMP_STEPS)
          $fatal(1, "crucal_model: %s: pump_steps %s is not a count from 1 to %0d", file, value, MAX_PUMP_STEPS);
        pump_steps = $rtoi(number);
      end else if (name.len() == 2 && name[0] == "w" && name[1] >= "0" && name[1] <= "9") begin
        index = name[1] - "0";
        if (seen_w[index]) $fatal(1, "crucal_model: %s: %s given twice", file, name);
        w[index] = number; seen_w[index] = 1;
      end else if (name.len() == 5 && name.substr(0, 3) == "kick" && name[4] >= "0" && name[4] <= "9") begin
        index = name[4] - "0";
        if (seen_kick[index]) $fatal(1, "crucal_model: %s: %s given twice", file, name);
        kick[index] = number; seen_kick[index] = 1;
      end else if (name.len() > 9 && name.substr(0, 8) == "pump_step"
                   && $sscanf(name.substr(9, name.len() - 1), "%d%s", index, rest) == 1
                   && index >= 0 && index < MAX_PUMP_STEPS) begin
        if (seen_step[index]) $fatal(1, "crucal_model: %s: %s given twice", file, name);
        pump_step[index] = number; seen_step[index] = 1;
      end else
        $fatal(1, "crucal_model: %s:%0d: unknown name '%s'", file, line_number, name);
    end
    $fclose(fd);

    if (!seen_vdda) $fatal(1, "crucal_model: %s: no vdda", file);
    foreach (seen_w[k])
      if (!seen_w[k]) $fatal(1, "crucal_model: %s: no w%0d", file, k);
    foreach (seen_kick[k])
      if (!seen_kick[k]) $fatal(1, "crucal_model: %s: no kick%0d", file, k);
    if (pump_steps < 0) $fatal(1, "crucal_model: %s: no pump_steps", file);
    for (int k = 0; k < MAX_PUMP_STEPS; k++)
      if (seen_step[k] != (k < pump_steps))
        $fatal(1, "crucal_model: %s: pump_step%0d %s", file, k,
               seen_step[k] ? "is beyond pump_steps" : "is missing");
    if (!seen_gain) $fatal(1, "crucal_model: %s: no input_gain", file);
    if (!seen_noise) $fatal(1, "crucal_model: %s: no noise_rms", file);
    if (!seen_offset) $fatal(1, "crucal_model: %s: no offset", file);
    if (!seen_sample_noise) $fatal(1, "crucal_model: %s: no sample_noise_rms", file);
    if (!seen_lag) $fatal(1, "crucal_model: %s: no lag_s", file);
    if (!seen_lag_curve) $fatal(1, "crucal_model: %s: no lag_curve_s", file);
    if (!seen_seed) $fatal(1, "crucal_model: %s: no seed", file);
    if (vdda <= 0.0) $fatal(1, "crucal_model: %s: vdda must be positive", file);
    if (input_gain <= 0.0) $fatal(1, "crucal_model: %s: input_gain must be positive", file);
  endtask

  initial begin
    string file;
    if (!$value$plusargs("params=%s", file))
      $fatal(1, "crucal_model: no +params=FILE");
    read_params(file);
  end

  // EQUATIONS
  // Unit normal deviate; $dist_normal only returns integers.
  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real lag(input real v);
    return lag_s + lag_curve_s * (v / vdda) ** 2;
  endfunction

  // Residue removed by the pairs that are off VCM: UP (+1) or DN (-1).
  function automatic real dac_level(input logic [9:0] up_now, input logic [9:0] dn_now);
    real level;
    level = 0.0;
    for (int k = 0; k < 10; k++)
      level += (real'(up_now[k]) - real'(dn_now[k])) * w[k];
    return level;
  endfunction

  // Kickback handed back by the DAC's switches: as the comparator fires, each pair
  // off VCM adds its kick to the comparator's input, + on UP and - on DN, because
  // its P and N plates sit on different switches (the kick bench).
  function automatic real kick_level(input logic [9:0] up_now, input logic [9:0] dn_now);
    real level;
    level = 0.0;
    for (int k = 0; k < 10; k++)
      level += (real'(up_now[k]) - real'(dn_now[k])) * kick[k];
    return level;
  endfunction

  // TOP-PLATE RELEASE
  // In normal mode the input reaches the top plates through the 31 Cu of MSB
  // plates, with the gain that the gain bench measures against the pairs' own
  // steps. In calibration the input gates stay off, and every pair held off
  // VCM at the release stores its step, which comes back once it returns.
  always @(negedge rst_top) begin
    v_held = cal_en ? 0.0 : vin - lag(vin) * vin_slope;
    r_stored = input_gain * v_held + sample_noise_rms * gaussian();
    if (cal_en)
      r_stored += dac_level(up, dn);
    pulses = 0;
  end

  // PUMP
  always @(posedge pump)
    if (cal_en) begin
      r_stored += pump_step[pulses % pump_steps];
      pulses++;
    end

  // COMPARATOR
  initial begin
    cmp_n = 1'b0;
    cmp_p = 1'b1;
  end

  always @(posedge cmp_clk) begin
    r_seen = r_stored - dac_level(up, dn);
    decision = (r_seen + kick_level(up, dn) + offset + noise_rms * gaussian()) > 0.0;
    cmp_n <= #(DECISION_NS) decision;
    cmp_p <= #(DECISION_NS) !decision;
  end

endmodule
