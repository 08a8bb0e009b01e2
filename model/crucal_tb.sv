// Run bench of the Crucal model with the SAR logic: calibration, then a sine, a ramp or DC inputs.

`timescale 1ns/1ps

module crucal_tb;

  localparam real PERIOD_NS   = 31.25;
  localparam int  CYCLES      = 16;
  localparam int  CAL_LIMIT   = 40000;   // conversions
  localparam int  SPARE       = 16;      // conversions allowed past the requested count
  localparam int  MAX_INPUTS  = 65536;
  localparam real PI          = 3.14159265358979323846;

  // DUT
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_req = 1'b0;
  logic        nmc_load = 1'b0;
  logic [7:0]  nmc_in = 8'd0;
  logic        cmp_p, cmp_n;
  logic        smp, rst_top, cal_en, pump, cmp_clk;
  logic [9:0]  up, dn, dout;
  logic [10:0] draw;
  logic        valid, cal_busy, cal_done, cal_fail;
  logic [7:0]  nmc_sum, last_span;
  logic [3:0]  last_count, count_total;
  real         vin = 0.0;
  real         vin_slope = 0.0;

  crucal_model model (
    .smp, .rst_top, .cal_en, .pump, .cmp_clk, .up, .dn,
    .vin, .vin_slope, .cmp_p, .cmp_n
  );

  crucal_sar sar (
    .clk, .rst_n, .cal_req, .nmc_load, .nmc_in, .cmp_p, .cmp_n,
    .smp, .rst_top, .cal_en, .pump, .cmp_clk, .up, .dn, .dout, .draw, .valid,
    .cal_busy, .cal_done, .cal_fail, .nmc_sum, .last_count, .count_total, .last_span
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // CONVERSION COUNT
  int cycles = 0;
  int conversions = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      cycles <= 0;
    else begin
      cycles <= cycles + 1;
      if (cycles % CYCLES == CYCLES - 1)
        conversions <= conversions + 1;
    end

  // RUN SETTINGS
  string mode;
  string out_file;
  string inputs_file;
  int    cal = 1;
  int    nmc = 54;
  int    points = 0;
  real   amp = 0.0;
  real   freq = 0.0;
  real   ramp_from = 0.0;
  real   ramp_to = 0.0;
  real   inputs [MAX_INPUTS];
  int    input_count = 0;

  task automatic read_inputs(input string file);
    int    fd;
    int    line_number;
    string line;
    string rest;
    real   value;

    fd = $fopen(file, "r");
    if (fd == 0)
      $fatal(1, "crucal_tb: cannot open input file '%s'", file);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == 8'd10 || line[i] == 8'd13) begin
          line = line.substr(0, i - 1);
          break;
        end
      rest = "";
      if ($sscanf(line, "%s", rest) <= 0 || rest == "")
        continue;
      if ($sscanf(line, "%f %s", value, rest) != 1)
        $fatal(1, "crucal_tb: %s:%0d: cannot parse '%s'", file, line_number, line);
      if (input_count == MAX_INPUTS)
        $fatal(1, "crucal_tb: %s: more than %0d inputs", file, MAX_INPUTS);
      inputs[input_count++] = value;
    end
    $fclose(fd);
    if (input_count == 0)
      $fatal(1, "crucal_tb: %s: no inputs", file);
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "crucal_tb: no +mode=sine|ramp|dc");
    void'($value$plusargs("cal=%d", cal));
    void'($value$plusargs("nmc=%d", nmc));
    if (!$value$plusargs("out=%s", out_file))
      out_file = "";

    if (mode == "sine") begin
      if (!$value$plusargs("amp=%f", amp) || !$value$plusargs("freq=%f", freq)
          || !$value$plusargs("points=%d", points))
        $fatal(1, "crucal_tb: sine needs +amp, +freq and +points");
    end else if (mode == "ramp") begin
      if (!$value$plusargs("from=%f", ramp_from) || !$value$plusargs("to=%f", ramp_to)
          || !$value$plusargs("points=%d", points))
        $fatal(1, "crucal_tb: ramp needs +from, +to and +points");
    end else if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs_file))
        $fatal(1, "crucal_tb: dc needs +inputs=FILE");
      read_inputs(inputs_file);
      points = input_count;
    end else
      $fatal(1, "crucal_tb: unknown mode '%s'", mode);

    if (points < 1)
      $fatal(1, "crucal_tb: +points must be at least 1");
    if (cal != 0 && cal != 1)
      $fatal(1, "crucal_tb: +cal must be 0 or 1");
    if (nmc < 0 || nmc > 255)
      $fatal(1, "crucal_tb: +nmc must lie in 0 to 255");
  end

  // STIMULUS
  // Each rising edge sets the input for the falling edge half a period later,
  // so vin and vin_slope are exact at every top-plate release.
  real t0_ns;                      // sampling instant of the first recorded conversion
  bit  stimulus_on = 0;

  // A DC input arrives at the start of cycle 15 of the conversion before its
  // own, 4.5 cycles before its sampling instant.
  function automatic int dc_index(input real now_ns);
    int index;
    index = $floor((now_ns - t0_ns + 5.0 * PERIOD_NS) / (CYCLES * PERIOD_NS));
    return index < 0 ? 0 : index >= input_count ? input_count - 1 : index;
  endfunction

  function automatic real ramp_rate();
    return points > 1 ? (ramp_to - ramp_from) / ((points - 1) * CYCLES * PERIOD_NS * 1e-9) : 0.0;
  endfunction

  always @(posedge clk)
    if (stimulus_on) begin
      real t;
      t = ($realtime + PERIOD_NS / 2 - t0_ns) * 1e-9;
      if (mode == "sine") begin
        vin       = amp * $sin(2.0 * PI * freq * t);
        vin_slope = amp * 2.0 * PI * freq * $cos(2.0 * PI * freq * t);
      end else if (mode == "ramp") begin
        vin       = ramp_from + ramp_rate() * t;
        vin_slope = ramp_rate();
      end else begin
        vin       = inputs[dc_index($realtime)];
        vin_slope = 0.0;
      end
    end

  // RECORD
  int recorded = 0;
  int out_fd = 0;

  always @(negedge clk)
    if (stimulus_on && valid && $realtime > t0_ns && recorded < points) begin
      if (out_fd != 0)
        $fdisplay(out_fd, "%0d %0d", draw, dout);
      recorded++;
    end

  // CALIBRATION LENGTH
  int cal_conversions = 0;

  always @(negedge clk)
    if (rst_n && cal_busy && cycles % CYCLES == 0)
      cal_conversions++;

  // WAVEFORM
  // With +vcd=FILE the nets of the logic's own level are dumped, for the flow's power
  // estimate. On the gate-level netlist that level holds every net between cells.
  string vcd_file = "";

  initial
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, sar);
    end

  // OUTPUT RECORD
  // With +outputs=FILE every output of the logic is written 10 ns after each clock
  // edge, so that the RTL and the gate-level netlist can be compared line by line.
  string outputs_file = "";
  int outputs_fd = 0;

  initial
    if ($value$plusargs("outputs=%s", outputs_file)) begin
      outputs_fd = $fopen(outputs_file, "w");
      if (outputs_fd == 0)
        $fatal(1, "crucal_tb: cannot write '%s'", outputs_file);
    end

  always @(clk) begin
    #10;
    if (outputs_fd != 0)
      $fdisplay(outputs_fd, "%0t %b%b%b%b%b %h %h %h %h %b%b%b%b %h %h %h %h", $realtime, smp, rst_top,
                cal_en, pump, cmp_clk, up, dn, dout, draw, valid, cal_busy, cal_done, cal_fail, nmc_sum,
                last_count, count_total, last_span);
  end

  // CALIBRATION TRACE
  // With +trace=FILE, one line a calibration conversion at its detection step:
  // conversion, mode (1 reset, 2 staircase), raw code, counts stored so far.
  string trace_file = "";
  int trace_fd = 0;

  // The gate-level netlist has no named state, so it runs without the trace.
`ifndef GATE_LEVEL
  always @(posedge clk)
    if (trace_fd != 0 && cal_busy && sar.in_cycle[15])
      $fdisplay(trace_fd, "%0d %0d %0d %0d", cal_conversions, sar.mode, sar.bits, sar.count_total);
`endif

  // SEQUENCE
  initial begin
    int start;

    if ($value$plusargs("trace=%s", trace_file)) begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0)
        $fatal(1, "crucal_tb: cannot write '%s'", trace_file);
    end

    #1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    if (cal == 1) begin
      @(negedge clk) cal_req = 1'b1;
      start = conversions;
      while (!cal_done && !cal_fail) begin
        @(negedge clk);
        if (conversions - start > CAL_LIMIT)
          $fatal(1, "crucal_tb: calibration not done after %0d conversions", CAL_LIMIT);
      end
      cal_req = 1'b0;
      if (trace_fd != 0)
        $fclose(trace_fd);
      trace_fd = 0;
      $display("nmc_sum = %0d", nmc_sum);
      $display("cal_done = %0d", cal_done);
      $display("cal_fail = %0d", cal_fail);
      $display("cal_conversions = %0d", cal_conversions);
    end else begin
      @(negedge clk) begin
        nmc_load = 1'b1;
        nmc_in   = 8'(nmc);
      end
      @(negedge clk) nmc_load = 1'b0;
      $display("nmc_sum = %0d", nmc_sum);
    end

    if (out_file != "") begin
      out_fd = $fopen(out_file, "w");
      if (out_fd == 0)
        $fatal(1, "crucal_tb: cannot write '%s'", out_file);
    end

    @(posedge rst_top);
    if (cal_en)
      $fatal(1, "crucal_tb: still calibrating at the first recorded conversion");
    // The falling clock edge that raised rst_top, so that a netlist whose registers
    // switch after a cell delay sees the same stimulus.
    t0_ns = $floor($realtime / (PERIOD_NS / 2)) * (PERIOD_NS / 2) + 4 * PERIOD_NS;
    if (mode == "dc")
      vin = inputs[0];
    stimulus_on = 1;
    start = conversions;

    while (recorded < points) begin
      @(negedge clk);
      if (conversions - start > points + SPARE)
        $fatal(1, "crucal_tb: %0d of %0d conversions after %0d frames", recorded, points,
               conversions - start);
    end

    if (out_fd != 0)
      $fclose(out_fd);
    if (outputs_fd != 0)
      $fclose(outputs_fd);
    outputs_fd = 0;
    $display("conversions = %0d", recorded);
    $finish;
  end

endmodule
