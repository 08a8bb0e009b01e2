// Self-checking bench of crucal_sar with the analog model or a scripted comparator.

`timescale 1ns/1ps

module logic_tb;

  localparam real PERIOD_NS = 31.25;
  localparam int  CYCLES    = 16;
  localparam int  MAX_CONVERSIONS = 4096;
  localparam int  WINDOW_CODE  = 1015;       // reset code inside 1014 to 1017
  localparam int  GAP_DELTA    = 7;          // scripted jump over a gap of 6 codes
  localparam int  NMC_RESET    = 54;
  localparam int  MODEL_LIMIT  = 3000;       // conversions allowed to a model calibration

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

  logic        model_p, model_n;
  logic        script_n = 1'b0;
  bit          use_model = 0;

  assign cmp_n = use_model ? model_n : script_n;
  assign cmp_p = use_model ? model_p : !script_n;

  crucal_model model (
    .smp, .rst_top, .cal_en, .pump, .cmp_clk, .up, .dn,
    .vin, .vin_slope, .cmp_p (model_p), .cmp_n (model_n)
  );

  crucal_sar sar (
    .clk, .rst_n, .cal_req, .nmc_load, .nmc_in, .cmp_p, .cmp_n,
    .smp, .rst_top, .cal_en, .pump, .cmp_clk, .up, .dn, .dout, .draw, .valid,
    .cal_busy, .cal_done, .cal_fail, .nmc_sum, .last_count, .count_total, .last_span
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // FRAME POSITION
  // The bench counts cycles from the reset release as the sequencer does, so
  // a conversion is cycles / 16 and its cycle is cycles % 16.
  int cycles = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      cycles <= 0;
    else
      cycles <= cycles + 1;

  function automatic int at(input int conversion, input int cycle);
    return conversion * CYCLES + cycle;
  endfunction

  function automatic int conversion_now();
    return cycles / CYCLES;
  endfunction

  task automatic wait_cycle(input int target);
    while (cycles < target)
      @(negedge clk);
  endtask

  // CHECK BOOKKEEPING
  int    failures = 0;
  string case_name;
  int    case_failures;
  string case_misses;

  task automatic begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    case_misses   = "";
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      case_failures++;
      if (case_failures <= 3)
        if (case_misses == "")
          case_misses = what;
        else
          case_misses = {case_misses, "; ", what};
    end
  endtask

  task automatic end_case(input string detail);
    if (case_failures == 0)
      $display("case %s: pass (%s)", case_name, detail);
    else
      $display("case %s: FAIL (%0d failed: %s)", case_name, case_failures, case_misses);
  endtask

  // SCRIPTED COMPARATOR
  // Each conversion takes one code, chosen at its first bit trial, and every
  // trial is answered with that code's bit, so DRAW is the chosen code. A
  // reset conversion is one whose top plates were released in its own frame.
  int  reset_queue [$];
  int  stair_queue [$];
  int  reset_default;
  int  stair_default_delta;
  int  last_cal_code;
  int  released_in = -1;
  int  given_code [MAX_CONVERSIONS];

  function automatic int normal_code(input int conversion);
    return (conversion * 397 + 123) % 2048;
  endfunction

  int  cal_releases = 0;             // reset conversions since the last restart

  always @(negedge rst_top) begin
    released_in = conversion_now();
    if (cal_en)
      cal_releases++;
  end

  always @(posedge cmp_clk) begin
    int phase;
    int conversion;
    int code;
    phase      = cycles % CYCLES;
    conversion = conversion_now();
    if (phase == 4) begin
      if (!cal_en)
        code = normal_code(conversion);
      else if (released_in == conversion)
        code = reset_queue.size() > 0 ? reset_queue.pop_front() : reset_default;
      else
        code = stair_queue.size() > 0 ? stair_queue.pop_front() : last_cal_code + stair_default_delta;
      if (cal_en)
        last_cal_code = code;
      if (conversion < MAX_CONVERSIONS)
        given_code[conversion] = code;
    end
    if (phase >= 4 && phase <= 14 && conversion < MAX_CONVERSIONS)
      script_n <= #3 given_code[conversion][14 - phase];
  end

  // OUTPUT WORD
  function automatic int expected_dout(input int code, input int nmc);
    int used;
    int rounded;
    used = code < 31 ? 31 : code > 2016 ? 2016 : code;
    rounded = (8 * used - nmc * (used >> 6) + 8) >>> 4;
    return rounded < 0 ? 0 : rounded > 1023 ? 1023 : rounded;
  endfunction

  // Every code published under the scripted comparator must be the code
  // that it was given, corrected with the NMC_SUM in force at the publishing
  // edge. An NMC_LOAD at that same edge only acts from the next conversion.
  logic [7:0] published_nmc;

  always @(posedge clk)
    if (cycles % CYCLES == CYCLES - 1)
      published_nmc = nmc_sum;

  always @(negedge clk)
    if (rst_n && !use_model && valid && cycles % CYCLES == 0 && conversion_now() >= 1) begin
      int conversion;
      conversion = conversion_now() - 1;
      check(draw == given_code[conversion] && dout == expected_dout(draw, published_nmc),
            $sformatf("conversion %0d published DRAW %0d DOUT %0d, given %0d", conversion, draw, dout,
                      given_code[conversion]));
    end

  // VALID WHILE CAL_BUSY
  int busy_cycles = 0;
  int busy_violations = 0;

  always @(negedge clk)
    if (rst_n) begin
      if (cal_busy)
        busy_cycles++;
      if (valid && cal_busy)
        busy_violations++;
    end

  // CLOCK GATE ENABLES
  // At every rising edge a register behind a closed gate must have been
  // meant to hold its value, so a missing enable fails here even where no
  // output shows it.
  int gate_edges = 0;
  int gate_misses = 0;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      gate_edges++;
      if (!sar.engine_enable
          && {sar.start_word_next, sar.reset_tries_next, sar.previous_code_next, sar.running_sum_next,
              sar.count_length_next, sar.stair_length_next, sar.count_total_next, sar.last_count_next,
              sar.last_span_next, sar.nmc_sum_next, sar.cal_busy_next, sar.cal_done_next,
              sar.cal_fail_next, sar.cal_en_next, sar.request_pending_next}
          !== {sar.start_word, sar.reset_tries, sar.previous_code, sar.running_sum, sar.count_length,
               sar.stair_length, sar.count_total, sar.last_count, sar.last_span, sar.nmc_sum,
               sar.cal_busy, sar.cal_done, sar.cal_fail, sar.cal_en, sar.request_pending})
        gate_misses++;
      for (int k = 0; k < 10; k++)
        if (!sar.pair_enable[k / 2]
            && {sar.up_next[k], sar.dn_next[k], sar.bits_next[k + 1]} !== {up[k], dn[k], sar.bits[k + 1]})
          gate_misses++;
      if (!sar.pair_enable[0] && sar.bits_next[0] !== sar.bits[0])
        gate_misses++;
    end

  // BENCH ACTIONS
  string params_file;

  task automatic restart(input bit model_on);
    @(negedge clk);
    rst_n    = 1'b0;
    cal_req  = 1'b0;
    nmc_load = 1'b0;
    use_model = model_on;
    reset_queue.delete();
    stair_queue.delete();
    reset_default       = WINDOW_CODE;
    stair_default_delta = GAP_DELTA;
    last_cal_code       = WINDOW_CODE;
    released_in         = -1;
    cal_releases        = 0;
    vin       = 0.0;
    vin_slope = 0.0;
    if (model_on)
      model.read_params(params_file);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic load_nmc(input int value);
    @(negedge clk);
    nmc_load = 1'b1;
    nmc_in   = 8'(value);
    @(negedge clk);
    nmc_load = 1'b0;
  endtask

  // Raises CAL_REQ now and returns the conversion whose detection step took it.
  // A request that is never taken fails after three conversions.
  task automatic request_cal(output int taken);
    int limit;
    limit = cycles + 3 * CYCLES;
    cal_req = 1'b1;
    while (!cal_busy && cycles < limit)
      @(negedge clk);
    cal_req = 1'b0;
    check(cal_busy, "CAL_REQ not taken within three conversions");
    taken = conversion_now() - 1;
  endtask

  task automatic wait_cal_end(input int limit, output int conversions);
    int start;
    start = conversion_now();
    while (cal_busy && conversion_now() - start < limit)
      @(negedge clk);
    conversions = conversion_now() - start;
  endtask

  // Every output against its reset value; returns the names that differ.
  function automatic string reset_misses();
    string misses;
    misses = "";
    if (smp !== 1'b1)        misses = {misses, " smp"};
    if (rst_top !== 1'b1)    misses = {misses, " rst_top"};
    if (cal_en !== 1'b0)     misses = {misses, " cal_en"};
    if (pump !== 1'b0)       misses = {misses, " pump"};
    if (cmp_clk !== 1'b0)    misses = {misses, " cmp_clk"};
    if (up !== '0)           misses = {misses, " up"};
    if (dn !== '0)           misses = {misses, " dn"};
    if (dout !== '0)         misses = {misses, " dout"};
    if (draw !== '0)         misses = {misses, " draw"};
    if (valid !== 1'b0)      misses = {misses, " valid"};
    if (cal_busy !== 1'b0)   misses = {misses, " cal_busy"};
    if (cal_done !== 1'b0)   misses = {misses, " cal_done"};
    if (cal_fail !== 1'b0)   misses = {misses, " cal_fail"};
    if (nmc_sum !== 8'(NMC_RESET)) misses = {misses, " nmc_sum"};
    if (last_count !== '0)   misses = {misses, " last_count"};
    if (count_total !== '0)  misses = {misses, " count_total"};
    if (last_span !== '0)    misses = {misses, " last_span"};
    return misses;
  endfunction

  // Code of a noise-free conversion of residue r, bit by bit as the DAC does.
  function automatic int ideal_code(input real r);
    real level;
    int  code;
    bit  decision;
    level = 0.0;
    code  = 0;
    for (int m = 0; m < 11; m++) begin
      decision = r > level;
      code = 2 * code + decision;
      if (m < 10)
        level += decision ? model.w[9 - m] : -model.w[9 - m];
    end
    return code;
  endfunction

  // STAIRCASE DELTAS (scripted)
  // Conversion 1 is the reset conversion at 1015, conversion 2 the first
  // staircase conversion at 1015 + delta. Where the staircase goes on, the
  // next step of 7 must count from the code that the delta reached.
  task automatic case_delta(input int delta);
    int  taken;
    bit  stored;
    bit  restarts;

    if (delta < 0)
      begin_case($sformatf("delta_m%0d", -delta));
    else
      begin_case($sformatf("delta_%0d", delta));
    stored   = delta >= 3 && delta <= 15;
    restarts = delta >= 3;

    restart(0);
    stair_queue.push_back(WINDOW_CODE + delta);
    @(negedge clk);
    request_cal(taken);
    check(taken == 0, $sformatf("request taken at conversion %0d, expected 0", taken));

    wait_cycle(at(taken + 3, 0));
    check(count_total == (stored ? 1 : 0), $sformatf("count_total %0d after the delta", count_total));
    if (stored) begin
      check(last_count == delta - 1, $sformatf("stored %0d for delta %0d", last_count, delta));
      check(last_span == 1, $sformatf("last_span %0d, expected 1", last_span));
    end

    wait_cycle(at(taken + 3, 1));
    check(pump == !restarts && rst_top == restarts,
          $sformatf("next conversion with pump %0d and rst_top %0d", pump, rst_top));
    check(cal_busy && cal_en && !cal_fail, "calibration left after the delta");

    if (!stored) begin
      wait_cycle(at(taken + 5, 0));
      check(count_total == 1 && last_count == GAP_DELTA - 1,
            $sformatf("next gap stored %0d with count_total %0d, expected %0d and 1",
                      last_count, count_total, GAP_DELTA - 1));
    end

    if (stored)
      end_case($sformatf("stored %0d, restarted at a reset conversion", last_count));
    else if (restarts)
      end_case("not stored, restarted, next gap stored 6");
    else
      end_case("not stored, staircase went on, next gap stored 6");
  endtask

  // CAL_REQ IN EACH CYCLE (scripted)
  // Raised in cycle c of conversion 1, the request reaches the edge flop two
  // cycles later, so it is taken in conversion 1 up to c = 13 and in
  // conversion 2 after that. The calibration then stores 6 eight times.
  task automatic case_cal_req(input int cycle);
    int taken;
    int expected;
    int conversions;

    begin_case($sformatf("cal_req_cycle_%0d", cycle));
    expected = cycle <= 13 ? 1 : 2;

    restart(0);
    wait_cycle(at(1, 0));
    check(valid, "conversion 0 not published");
    wait_cycle(at(1, cycle));
    cal_req = 1'b1;
    if (expected == 2) begin
      wait_cycle(at(2, 0));
      check(valid, "conversion 1 not published");
    end
    wait_cycle(at(expected, 15));
    check(!cal_busy && !cal_en, $sformatf("calibration started before conversion %0d ended", expected));
    wait_cycle(at(expected + 1, 0));
    check(cal_busy && cal_en, $sformatf("request not taken at the end of conversion %0d", expected));
    check(!valid, $sformatf("conversion %0d published after handing over", expected));
    request_cal(taken);
    check(taken == expected, $sformatf("taken at conversion %0d, expected %0d", taken, expected));

    wait_cal_end(100, conversions);
    check(cal_done && !cal_fail && nmc_sum == 8 * (GAP_DELTA - 1) && count_total == 8,
          $sformatf("end: done %0d fail %0d nmc_sum %0d count_total %0d", cal_done, cal_fail, nmc_sum,
                    count_total));
    check(conversion_now() == taken + 17, $sformatf("calibration ended after conversion %0d, expected %0d",
                                                    conversion_now() - 1, taken + 16));
    wait_cycle(at(taken + 18, 0));
    check(valid, "first conversion after the calibration not published");

    end_case($sformatf("taken at conversion %0d, nmc_sum %0d", taken, nmc_sum));
  endtask

  // RST_N IN EACH STATE (scripted)
  // NMC_SUM is preloaded away from its reset value first. RST_N falls 5 ns
  // after a falling clock edge, while CMP_CLK may be high, and the outputs
  // are read 1 ns later, before any clock edge.
  task automatic case_rst_n(input int state);
    int    taken;
    int    conversions;
    int    target;
    string snapshot;
    string misses;
    string name;

    case (state)
      0: name = "reset_conversion";
      1: name = "staircase";
      default: name = "normal";
    endcase
    begin_case({"rst_n_", name});

    restart(0);
    load_nmc(99);
    if (state == 0) begin
      reset_queue.push_back(1000);
      request_cal(taken);
      target = at(taken + 2, 2);             // second reset try, start word on the LSB caps
    end else if (state == 1) begin
      stair_queue.push_back(WINDOW_CODE + 1);
      request_cal(taken);
      target = at(taken + 3, 1);             // second staircase conversion, pump high
    end else begin
      request_cal(taken);
      wait_cal_end(100, conversions);
      wait_cycle(at(conversion_now() + 2, 0));
      target = at(conversion_now(), 8);      // normal conversion, half its pairs set
    end

    wait_cycle(target);
    #4 snapshot = $sformatf("cal_en %0d pump %0d cmp_clk %0d up %0h dn %0h nmc_sum %0d", cal_en, pump,
                       cmp_clk, up, dn, nmc_sum);
    case (state)
      0: check(cal_en && rst_top && (up | dn) != 0, {"not in a reset conversion: ", snapshot});
      1: check(cal_en && pump, {"not pumping: ", snapshot});
      2: check(!cal_en && cal_done && cmp_clk && (up | dn) != 0, {"not in a normal conversion: ", snapshot});
    endcase

    #1 rst_n = 1'b0;
    #1 misses = reset_misses();
    check(misses == "", {"not at reset values at once:", misses});
    repeat (2) @(posedge clk);
    #1 misses = reset_misses();
    check(misses == "", {"not at reset values after two clocks:", misses});

    @(negedge clk) rst_n = 1'b1;
    wait_cycle(at(1, 0));
    check(valid && !cal_busy && !cal_en, "first conversion after reset not published");

    end_case({"outputs reset at once from ", snapshot});
  endtask

  // MODEL CALIBRATION
  // Every stored count must come from a crossing within 40 conversions of
  // its last reset conversion, and read the codes absent at the mid-scale
  // boundary or one more, where the staircase steps over a partial code.
  task automatic case_model_cal(input string name, input real offset);
    int    taken;
    int    start;
    int    seen;
    int    longest;
    int    gap;
    string counts;

    begin_case(name);
    restart(1);
    model.offset = offset;
    gap = ideal_code(1e-9) - ideal_code(-1e-9) - 1;
    @(negedge clk);
    request_cal(taken);
    start   = conversion_now();
    seen    = 0;
    longest = 0;
    counts  = "";
    while (cal_busy && conversion_now() - start < MODEL_LIMIT) begin
      @(negedge clk);
      if (count_total != seen && count_total != 0) begin
        seen = count_total;
        counts = {counts, $sformatf(" %0d", last_count)};
        if (last_span > longest)
          longest = last_span;
        check(last_span <= 40, $sformatf("count %0d crossed %0d conversions after its reset", seen,
                                         last_span));
        check(last_count == gap || last_count == gap + 1,
              $sformatf("count %0d read %0d across a gap of %0d", seen, last_count, gap));
      end
    end
    check(cal_done && !cal_fail && count_total == 8,
          $sformatf("calibration ended with done %0d fail %0d and %0d counts", cal_done, cal_fail,
                    count_total));

    end_case($sformatf("gap %0d, counts%s, nmc_sum %0d, %0d conversions, %0d of them reset, longest crossing %0d",
                       gap, counts, nmc_sum, conversion_now() - start, cal_releases, longest));
  endtask

  // NO GAP
  // A count that never finds its gap fails at the detection step of its
  // 256th conversion, reset conversions included, and keeps the old NMC_SUM.
  task automatic case_no_gap(input int variant);
    int    taken;
    int    first;                            // first conversion of the failing count
    int    failed_at;
    int    kept_total;
    string name;

    case (variant)
      0: name = "no_gap_pump_zero";
      1: name = "no_gap_binary_weights";
      default: name = "no_gap_second_count";
    endcase
    begin_case(name);
    restart(variant != 2);
    if (variant == 0)
      model.pump_step[0] = 0.0;
    if (variant == 1)
      for (int k = 0; k < 5; k++)
        model.w[k] = model.w[5] / (2.0 ** (5 - k));
    if (variant == 2) begin
      // one count of 6, then four reset tries away from the window and a flat staircase
      reset_queue.push_back(WINDOW_CODE);
      repeat (4) reset_queue.push_back(1000);
      stair_queue.push_back(WINDOW_CODE + GAP_DELTA);
      stair_default_delta = 0;
    end
    load_nmc(77);
    @(negedge clk);
    request_cal(taken);
    first      = taken + (variant == 2 ? 3 : 1);
    kept_total = variant == 2 ? 1 : 0;

    failed_at = -1;
    while (failed_at < 0 && conversion_now() < first + 300) begin
      @(negedge clk);
      if (cal_fail)
        failed_at = conversion_now() - 1;
    end
    check(failed_at == first + 255,
          $sformatf("CAL_FAIL after conversion %0d of the count, expected 256", failed_at - first + 1));
    check(nmc_sum == 77 && count_total == kept_total && !cal_busy && !cal_done && !cal_en,
          $sformatf("after the failure nmc_sum %0d count_total %0d busy %0d done %0d cal_en %0d", nmc_sum,
                    count_total, cal_busy, cal_done, cal_en));
    if (variant == 2)
      check(cal_releases == 5, $sformatf("%0d reset conversions, expected 1 and 4", cal_releases));
    wait_cycle(at(conversion_now() + 1, 0));
    check(valid, "no conversion published after the failure");

    end_case($sformatf("CAL_FAIL at conversion %0d of the count, nmc_sum kept at %0d", failed_at - first + 1,
                       nmc_sum));
  endtask

  // BEYOND FULL SCALE (model, noise off)
  // Conversions 2 to 7 take +FS, -FS, +1.1 VDDA, an in-range input,
  // -1.1 VDDA and another in-range input.
  task automatic case_overrange();
    real   inputs [6];
    int    codes [6];
    int    outs [6];
    int    ideal;
    real   gain;

    begin_case("overrange");
    restart(1);
    model.noise_rms        = 0.0;
    model.sample_noise_rms = 0.0;
    load_nmc(48);
    inputs[0] = model.vdda;
    inputs[1] = -model.vdda;
    inputs[2] = 1.1 * model.vdda;
    inputs[3] = 0.3 * model.vdda;
    inputs[4] = -1.1 * model.vdda;
    inputs[5] = -0.3 * model.vdda;
    gain = (model.w[9] + model.w[8] + model.w[7] + model.w[6] + model.w[5]) / model.vdda;

    for (int k = 0; k < 6; k++) begin
      wait_cycle(at(k + 2, 0));
      vin = inputs[k];
      wait_cycle(at(k + 3, 0));
      check(valid, $sformatf("input %0d not published", k));
      codes[k] = draw;
      outs[k]  = dout;
    end

    // Exactly at full scale the input sits on the threshold that the five MSB pairs
    // leave, so rounding in the sums may take either side there.
    for (int k = 0; k < 6; k++)
      if (k != 2 && k != 4) begin
        ideal = ideal_code(gain * inputs[k]);
        check((codes[k] == ideal || (k < 2 && (codes[k] - ideal) * (codes[k] - ideal) == 1))
              && outs[k] == expected_dout(codes[k], 48),
              $sformatf("%.3f V gave DRAW %0d, expected %0d", inputs[k], codes[k], ideal));
      end
    check(outs[2] == outs[0], $sformatf("DOUT %0d at +1.1 VDDA, %0d at +FS", outs[2], outs[0]));
    check(outs[4] == outs[1], $sformatf("DOUT %0d at -1.1 VDDA, %0d at -FS", outs[4], outs[1]));
    check(codes[2] >= codes[0] && outs[2] >= outs[0], "code wrapped above full scale");
    check(codes[4] <= codes[1] && outs[4] <= outs[1], "code wrapped below full scale");

    end_case($sformatf("DOUT %0d and %0d at +/-FS and at +/-1.1 VDDA", outs[0], outs[1]));
  endtask

  // TWO CALIBRATIONS WITHOUT RST_N (scripted)
  // The second calibration must clear the first one's counts at the step
  // that takes its request and latch eight new counts, here of 4 each.
  localparam int SECOND_DELTA = 5;

  task automatic case_two_calibrations();
    int taken;
    int conversions;
    int first_sum;

    begin_case("two_calibrations");
    restart(0);
    @(negedge clk);
    request_cal(taken);
    wait_cal_end(100, conversions);
    first_sum = nmc_sum;
    check(cal_done && nmc_sum == 8 * (GAP_DELTA - 1) && count_total == 8,
          $sformatf("first: done %0d nmc_sum %0d count_total %0d", cal_done, nmc_sum, count_total));

    wait_cycle(at(conversion_now() + 2, 0));
    stair_default_delta = SECOND_DELTA;
    request_cal(taken);
    check(cal_en && !cal_done && count_total == 0 && last_count == 0,
          $sformatf("second started with done %0d count_total %0d last_count %0d", cal_done, count_total,
                    last_count));
    wait_cal_end(100, conversions);
    check(cal_done && !cal_fail && count_total == 8 && nmc_sum == 8 * (SECOND_DELTA - 1),
          $sformatf("second: done %0d fail %0d nmc_sum %0d count_total %0d", cal_done, cal_fail, nmc_sum,
                    count_total));
    check(conversion_now() == taken + 17, $sformatf("second ended after conversion %0d, expected %0d",
                                                    conversion_now() - 1, taken + 16));
    wait_cycle(at(taken + 18, 0));
    check(valid, "first conversion after the second calibration not published");

    end_case($sformatf("nmc_sum %0d, then %0d over eight counts", first_sum, nmc_sum));
  endtask

  // NMC_LOAD IN NORMAL CONVERSION (scripted)
  // One load in each of the 16 cycles. Every published DOUT is checked
  // against the NMC_SUM in force, so a load that the engine misses fails
  // there as well as here.
  task automatic case_nmc_load_normal();
    int value;

    begin_case("nmc_load_normal");
    restart(0);
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      value = 40 + 3 * cycle;
      wait_cycle(at(cycle + 1, cycle));
      nmc_load = 1'b1;
      nmc_in   = 8'(value);
      @(negedge clk);
      nmc_load = 1'b0;
      check(nmc_sum == value && !cal_busy,
            $sformatf("load of %0d in cycle %0d read %0d", value, cycle, nmc_sum));
    end
    wait_cycle(at(CYCLES + 2, 0));
    check(valid && dout == expected_dout(draw, value),
          $sformatf("DOUT %0d for DRAW %0d after the loads", dout, draw));

    end_case($sformatf("16 loads, last %0d", nmc_sum));
  endtask

  // NMC_LOAD DURING CALIBRATION (scripted)
  // A load takes effect at once, in cycle 7 of a staircase conversion and at
  // a detection step, and the calibration's own sum replaces it at the end.
  task automatic case_nmc_load_cal();
    int taken;
    int conversions;
    int mid_cycle;
    int detection;

    begin_case("nmc_load_calibration");
    restart(0);
    @(negedge clk);
    request_cal(taken);

    wait_cycle(at(taken + 2, 7));
    nmc_load = 1'b1;
    nmc_in   = 8'd33;
    @(negedge clk);
    nmc_load = 1'b0;
    mid_cycle = nmc_sum;
    check(nmc_sum == 33 && cal_busy, $sformatf("load in cycle 7 read %0d, busy %0d", nmc_sum, cal_busy));

    wait_cycle(at(taken + 4, 15));
    nmc_load = 1'b1;
    nmc_in   = 8'd44;
    @(negedge clk);
    nmc_load = 1'b0;
    detection = nmc_sum;
    check(nmc_sum == 44 && cal_busy, $sformatf("load in cycle 15 read %0d, busy %0d", nmc_sum, cal_busy));

    wait_cal_end(100, conversions);
    check(cal_done && !cal_fail && count_total == 8 && nmc_sum == 8 * (GAP_DELTA - 1),
          $sformatf("end: done %0d fail %0d nmc_sum %0d count_total %0d", cal_done, cal_fail, nmc_sum,
                    count_total));

    end_case($sformatf("loads read %0d and %0d, calibration ended at %0d", mid_cycle, detection, nmc_sum));
  endtask

  // VALID THROUGH A CALIBRATION (scripted)
  // The conversion that hands over and every calibration conversion stay
  // unpublished, and the first normal conversion after it is published.
  task automatic case_valid_through_cal();
    int taken;
    int highs;
    int cycles_seen;

    begin_case("valid_through_calibration");
    restart(0);
    wait_cycle(at(1, 0));
    check(valid, "conversion 0 not published");
    request_cal(taken);
    highs = 0;
    cycles_seen = 0;
    while (cycles < at(taken + 18, 0)) begin
      if (valid)
        highs++;
      cycles_seen++;
      @(negedge clk);
    end
    check(highs == 0, $sformatf("VALID high in %0d of %0d cycles", highs, cycles_seen));
    check(valid && !cal_busy && cal_done, "first conversion after the calibration not published");

    end_case($sformatf("VALID low through %0d cycles from the hand-over", cycles_seen));
  endtask

  // SEQUENCE
  initial begin
    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "logic_tb: no +params=FILE");

    case_delta(-1);
    case_delta(0);
    case_delta(2);
    case_delta(3);
    case_delta(15);
    case_delta(16);

    for (int cycle = 0; cycle < CYCLES; cycle++)
      case_cal_req(cycle);

    for (int state = 0; state < 3; state++)
      case_rst_n(state);

    case_model_cal("model_cal_tt", 0.0);
    case_model_cal("offset_p10mv", 10e-3);
    case_model_cal("offset_m10mv", -10e-3);

    for (int variant = 0; variant < 3; variant++)
      case_no_gap(variant);

    case_overrange();

    case_two_calibrations();
    case_nmc_load_normal();
    case_nmc_load_cal();
    case_valid_through_cal();

    begin_case("valid_low_while_busy");
    failures      += busy_violations;
    case_failures  = busy_violations;
    case_misses    = $sformatf("VALID high in %0d cycles with CAL_BUSY high", busy_violations);
    end_case($sformatf("%0d cycles with CAL_BUSY high", busy_cycles));

    begin_case("clock_gate_enables");
    failures      += gate_misses;
    case_failures  = gate_misses;
    case_misses    = $sformatf("%0d gated registers meant to change behind a closed gate", gate_misses);
    end_case($sformatf("%0d rising edges", gate_edges));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
