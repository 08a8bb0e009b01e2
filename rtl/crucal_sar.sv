// SAR sequencer of the Crucal ADC with its missing-code calibration engine.

module crucal_sar #(
  parameter logic [7:0] NMC_RESET = 8'd54
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_req,
  input  logic        nmc_load,
  input  logic [7:0]  nmc_in,
  input  logic        cmp_p,
  input  logic        cmp_n,
  output logic        smp,
  output logic        rst_top,
  output logic        cal_en,
  output logic        pump,
  output logic        cmp_clk,
  output logic [9:0]  up,
  output logic [9:0]  dn,
  output logic [9:0]  dout,
  output logic [10:0] draw,
  output logic        valid,
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [7:0]  nmc_sum,
  output logic [3:0]  last_count,
  output logic [3:0]  count_total,
  output logic [7:0]  last_span
);

  typedef enum logic [1:0] {
    MODE_NORMAL = 2'd0,
    MODE_RESET  = 2'd1,   // top plates reset, start word on the LSB caps
    MODE_STAIR  = 2'd2    // one pump pulse, no top reset
  } mode_t;

  localparam logic [10:0] WINDOW_LOW  = 11'd1014;
  localparam logic [10:0] WINDOW_HIGH = 11'd1017;
  localparam logic signed [12:0] WINDOW_TARGET = 13'sd1015;
  localparam logic signed [12:0] START_MAX = 13'sd31;
  localparam logic signed [12:0] START_MIN = -13'sd31;
  localparam logic signed [5:0]  START_RESET = -6'sd6;
  localparam logic [2:0] RESET_TRIES = 3'd4;
  localparam logic [3:0] COUNTS = 4'd8;

  // The phase counts in reflected Gray code, so that one flip-flop and few
  // decoders move a cycle.
  function automatic logic [3:0] gray(input int cycle);
    return 4'(cycle ^ (cycle >> 1));
  endfunction

  // The comparator reports one decision on a complementary pair. Only cmp_n
  // carries the bit, cmp_p is kept on the port list for the analog netlist.
  logic unused_cmp_p;
  assign unused_cmp_p = cmp_p;

  // STATE
  logic [3:0]  phase;             // Gray code
  mode_t       mode;
  logic [10:0] bits;
  logic        cmp_enable;
  logic [2:0]  request_sync;      // two synchroniser flops and one edge flop
  logic        request_pending;

  logic signed [5:0] start_word;
  logic [2:0]  reset_tries;
  logic [10:0] previous_code;
  logic [7:0]  running_sum;
  logic [7:0]  count_length;      // conversions in the present count
  logic [7:0]  stair_length;      // staircase conversions since the last reset conversion

  // NEXT STATE
  logic [3:0]  phase_next;
  logic [15:0] in_cycle;          // one-hot decode of the phase
  mode_t       mode_next;
  logic [10:0] bits_next;
  logic [9:0]  up_hold;
  logic [9:0]  dn_hold;
  logic [9:0]  up_next;
  logic [9:0]  dn_next;
  logic        request_pending_next;
  logic signed [5:0] start_word_next;
  logic [2:0]  reset_tries_next;
  logic [10:0] previous_code_next;
  logic [7:0]  running_sum_next;
  logic [7:0]  count_length_next;
  logic [7:0]  stair_length_next;
  logic [3:0]  count_total_next;
  logic [3:0]  last_count_next;
  logic [7:0]  last_span_next;
  logic [7:0]  nmc_sum_next;
  logic        cal_busy_next;
  logic        cal_done_next;
  logic        cal_fail_next;
  logic        cal_en_next;

  // PHASE
  // An even code steps bit 0. An odd one steps the bit left of its lowest set bit,
  // and bit 3 when that is the top bit or none (the wrap from 15 to 0).
  logic phase_odd;

  assign phase_odd = ^phase;

  always_comb begin
    phase_next = phase;
    if (!phase_odd)
      phase_next[0] = ~phase[0];
    else if (phase[0])
      phase_next[1] = ~phase[1];
    else if (phase[1])
      phase_next[2] = ~phase[2];
    else
      phase_next[3] = ~phase[3];
  end

  always_comb
    for (int k = 0; k < 16; k++)
      in_cycle[k] = (phase == gray(k));

  // CAL REQUEST SYNC
  logic request_edge;
  logic request;

  assign request_edge = request_sync[1] & ~request_sync[2];
  assign request      = request_pending | request_edge;

  // DETECTION DATAPATH
  logic signed [11:0] delta;
  logic signed [12:0] start_sum;
  logic signed [5:0]  start_clamped;
  logic        in_window;
  logic        step_found;
  logic        step_too_large;
  logic        overrun;
  logic [3:0]  count_found;
  logic [7:0]  sum_found;
  logic [7:0]  stair_length_now;

  // The engine's arithmetic sees the code only in calibration, so that it stays
  // still while the bits settle in normal conversion.
  logic [10:0] engine_code;

  assign engine_code = (mode == MODE_NORMAL) ? 11'd0 : bits;

  assign delta = $signed({1'b0, engine_code}) - $signed({1'b0, previous_code});

  assign start_sum = 13'(start_word) + WINDOW_TARGET - $signed({2'b00, engine_code});
  assign start_clamped = (start_sum > START_MAX) ? 6'sd31 :
                         (start_sum < START_MIN) ? -6'sd31 : start_sum[5:0];

  assign in_window      = (engine_code >= WINDOW_LOW) && (engine_code <= WINDOW_HIGH);
  assign step_found     = (delta >= 12'sd3) && (delta <= 12'sd15);
  assign step_too_large = (delta > 12'sd15);
  assign overrun        = (count_length == 8'd255);
  assign count_found    = 4'(delta - 12'sd1);
  assign sum_found      = running_sum + {4'd0, count_found};
  assign stair_length_now = (stair_length == 8'd255) ? 8'd255 : stair_length + 8'd1;

  // OUTPUT CORRECTION
  // dout = round((8 D - nmc_sum K) / 16), evaluated in 16 bits and clamped.
  // Past full scale the MSB pairs run out and the LSB array goes on counting to 0 or
  // 2047, so D is first held to the codes that +/-full scale leave with no residue.
  localparam logic [10:0] CODE_LOW  = 11'd31;      // every MSB pair DN, LSB array up
  localparam logic [10:0] CODE_HIGH = 11'd2016;    // every MSB pair UP, LSB array down

  logic [10:0] result_code;
  logic [10:0] used_code;
  logic [12:0] correction;
  logic signed [15:0] scaled;
  logic signed [11:0] rounded;
  logic [9:0]  dout_next;

  // The correction sees the code only in cycle 15, where it is published, and not the
  // bits as they settle in cycles 4 to 14.
  assign result_code = in_cycle[15] ? bits : 11'd0;
  assign used_code   = (result_code < CODE_LOW) ? CODE_LOW :
                       (result_code > CODE_HIGH) ? CODE_HIGH : result_code;
  assign correction = nmc_sum * used_code[10:6];
  assign scaled  = $signed({2'b00, used_code, 3'b000}) - $signed({3'b000, correction}) + 16'sd8;
  assign rounded = 12'(scaled >>> 4);
  assign dout_next = (rounded < 12'sd0)    ? 10'd0 :
                     (rounded > 12'sd1023) ? 10'd1023 : rounded[9:0];

  // SEQUENCER AND CALIBRATION
  always_comb begin
    mode_next            = mode;
    bits_next            = bits;
    up_hold              = up;
    dn_hold              = dn;
    request_pending_next = request_pending;
    start_word_next      = start_word;
    reset_tries_next     = reset_tries;
    previous_code_next   = previous_code;
    running_sum_next     = running_sum;
    count_length_next    = count_length;
    stair_length_next    = stair_length;
    count_total_next     = count_total;
    last_count_next      = last_count;
    last_span_next       = last_span;
    nmc_sum_next         = nmc_sum;
    cal_busy_next        = cal_busy;
    cal_done_next        = cal_done;
    cal_fail_next        = cal_fail;
    cal_en_next          = cal_en;

    // Requests are only taken between calibrations.
    if (mode != MODE_NORMAL)
      request_pending_next = 1'b0;
    else if (request_edge) begin
      request_pending_next = 1'b1;
      cal_done_next        = 1'b0;
      cal_fail_next        = 1'b0;
    end

    // Bit decisions, cycles 4 to 14
    for (int k = 0; k < 11; k++)
      if (in_cycle[14 - k])
        bits_next[k] = cmp_n;

    for (int k = 0; k < 10; k++)
      if (in_cycle[13 - k]) begin
        up_hold[k] = cmp_n;
        dn_hold[k] = ~cmp_n;
      end

    if (in_cycle[3] || in_cycle[14]) begin
      up_hold = '0;
      dn_hold = '0;
    end

    // Detection step, cycle 15
    if (in_cycle[15]) begin
      case (mode)
        MODE_NORMAL: begin
          if (request) begin
            mode_next            = MODE_RESET;
            request_pending_next = 1'b0;
            reset_tries_next     = 3'd0;
            running_sum_next     = 8'd0;
            count_length_next    = 8'd0;
            stair_length_next    = 8'd0;
            count_total_next     = 4'd0;
            last_count_next      = 4'd0;
            last_span_next       = 8'd0;
            cal_busy_next        = 1'b1;
            cal_en_next          = 1'b1;
          end
        end

        MODE_RESET: begin
          count_length_next = count_length + 8'd1;
          if (!in_window)
            start_word_next = start_clamped;
          if (in_window || reset_tries + 3'd1 >= RESET_TRIES) begin
            mode_next          = MODE_STAIR;
            reset_tries_next   = 3'd0;
            previous_code_next = bits;
            stair_length_next  = 8'd0;
          end else begin
            reset_tries_next = reset_tries + 3'd1;
          end
        end

        MODE_STAIR: begin
          count_length_next  = count_length + 8'd1;
          stair_length_next  = stair_length_now;
          previous_code_next = bits;
          if (step_found) begin
            running_sum_next  = sum_found;
            count_total_next  = count_total + 4'd1;
            last_count_next   = count_found;
            last_span_next    = stair_length_now;
            count_length_next = 8'd0;
            mode_next         = MODE_RESET;
            if (count_total + 4'd1 == COUNTS) begin
              mode_next     = MODE_NORMAL;
              nmc_sum_next  = sum_found;
              cal_busy_next = 1'b0;
              cal_done_next = 1'b1;
              cal_en_next   = 1'b0;
            end
          end else if (step_too_large) begin
            mode_next = MODE_RESET;
          end
        end

        default: mode_next = MODE_NORMAL;
      endcase

      // A count that needs more than 255 conversions ends the calibration.
      if (mode != MODE_NORMAL && overrun) begin
        mode_next        = MODE_NORMAL;
        nmc_sum_next     = nmc_sum;
        running_sum_next = running_sum;
        count_total_next = count_total;
        last_count_next  = last_count;
        last_span_next   = last_span;
        cal_busy_next    = 1'b0;
        cal_done_next    = 1'b0;
        cal_fail_next    = 1'b1;
        cal_en_next      = 1'b0;
      end
    end

    if (nmc_load)
      nmc_sum_next = nmc_in;
  end

  // START WORD
  // A reset conversion holds the start word on the LSB caps in cycles 0 to 3.
  logic        start_load;
  logic [4:0]  start_magnitude;

  assign start_load      = in_cycle[15] && (mode_next == MODE_RESET);
  assign start_magnitude = start_word_next[5] ? 5'(-start_word_next) : 5'(start_word_next);
  assign up_next = start_load ? {5'd0, start_word_next[5] ? 5'd0 : start_magnitude} : up_hold;
  assign dn_next = start_load ? {5'd0, start_word_next[5] ? start_magnitude : 5'd0} : dn_hold;

  // RESULT
  // A conversion that hands over to calibration is not published, to keep
  // valid low whenever cal_busy is high.
  logic publish;

  assign publish = in_cycle[15] && (mode == MODE_NORMAL) && (mode_next == MODE_NORMAL);

  // CLOCK GATES
  // Only the sequencer, the request synchroniser and VALID see every clock edge.
  // The engine's registers and the request flag move only at a detection step of a
  // calibration, at the step that takes a request, on a request edge (which clears
  // CAL_DONE and CAL_FAIL) and on NMC_LOAD. Each UP/DN pair and its bit decision
  // move in their own cycle and at the clear of cycle 14. The low five pairs also
  // take the start word in cycle 15 before a reset conversion and drop it in cycle 3
  // of that conversion, and in every other conversion they are already clear there.
  // Two neighbouring pairs share a gate, because a gate costs about as much a cycle
  // as a flip-flop and each gated clock gets its own tree.
  logic       engine_enable;
  logic [4:0] pair_enable;
  logic [9:0] position_enable;
  logic       engine_clk;
  logic       result_clk;
  wire  [4:0] pair_clk;

  assign engine_enable = (in_cycle[15] && (mode != MODE_NORMAL || request)) || nmc_load || request_edge;

  always_comb
    for (int k = 0; k < 10; k++)
      position_enable[k] = in_cycle[13 - k] || in_cycle[14]
                           || (k < 5 && (start_load || (in_cycle[3] && mode == MODE_RESET)));

  always_comb
    for (int j = 0; j < 5; j++)
      pair_enable[j] = position_enable[2 * j] || position_enable[2 * j + 1];

  crucal_clock_gate engine_gate (.clk, .enable (engine_enable), .gated_clk (engine_clk));
  crucal_clock_gate result_gate (.clk, .enable (publish), .gated_clk (result_clk));

  // FREE-RUNNING REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase           <= gray(0);
      mode            <= MODE_NORMAL;
      smp             <= 1'b1;
      pump            <= 1'b0;
      cmp_enable      <= 1'b0;
      request_sync    <= '0;
      valid           <= 1'b0;
    end else begin
      phase           <= phase_next;
      mode            <= mode_next;
      smp             <= (mode_next == MODE_NORMAL) && (in_cycle[15] || in_cycle[0] || in_cycle[1] || in_cycle[2]);
      pump            <= (mode_next == MODE_STAIR) && in_cycle[0];
      cmp_enable      <= !(in_cycle[14] || in_cycle[15] || in_cycle[0] || in_cycle[1] || in_cycle[2]);
      request_sync    <= {request_sync[1:0], cal_req};
      valid           <= publish;
    end
  end

  // ENGINE REGISTERS
  always_ff @(posedge engine_clk or negedge rst_n) begin
    if (!rst_n) begin
      start_word      <= START_RESET;
      reset_tries     <= '0;
      previous_code   <= '0;
      running_sum     <= '0;
      count_length    <= '0;
      stair_length    <= '0;
      count_total     <= '0;
      last_count      <= '0;
      last_span       <= '0;
      nmc_sum         <= NMC_RESET;
      cal_busy        <= 1'b0;
      cal_done        <= 1'b0;
      cal_fail        <= 1'b0;
      cal_en          <= 1'b0;
      request_pending <= 1'b0;
    end else begin
      start_word      <= start_word_next;
      reset_tries     <= reset_tries_next;
      previous_code   <= previous_code_next;
      running_sum     <= running_sum_next;
      count_length    <= count_length_next;
      stair_length    <= stair_length_next;
      count_total     <= count_total_next;
      last_count      <= last_count_next;
      last_span       <= last_span_next;
      nmc_sum         <= nmc_sum_next;
      cal_busy        <= cal_busy_next;
      cal_done        <= cal_done_next;
      cal_fail        <= cal_fail_next;
      cal_en          <= cal_en_next;
      request_pending <= request_pending_next;
    end
  end

  // RESULT REGISTERS
  always_ff @(posedge result_clk or negedge rst_n) begin
    if (!rst_n) begin
      draw <= '0;
      dout <= '0;
    end else begin
      draw <= bits;
      dout <= dout_next;
    end
  end

  // POSITION REGISTERS
  // UP/DN pair k and bit k + 1 move together, and bit 0 joins pair 0.
  wire [9:0]  up_q;
  wire [9:0]  dn_q;
  wire [10:0] bits_q;

  for (genvar j = 0; j < 5; j++) begin : pair
    crucal_clock_gate gate (.clk, .enable (pair_enable[j]), .gated_clk (pair_clk[j]));
  end

  for (genvar k = 0; k < 10; k++) begin : position
    logic up_bit;
    logic dn_bit;
    logic decision;

    always_ff @(posedge pair_clk[k / 2] or negedge rst_n)
      if (!rst_n) begin
        up_bit   <= 1'b0;
        dn_bit   <= 1'b0;
        decision <= 1'b0;
      end else begin
        up_bit   <= up_next[k];
        dn_bit   <= dn_next[k];
        decision <= bits_next[k + 1];
      end

    assign up_q[k]       = up_bit;
    assign dn_q[k]       = dn_bit;
    assign bits_q[k + 1] = decision;
  end

  logic last_decision;

  always_ff @(posedge pair_clk[0] or negedge rst_n)
    if (!rst_n)
      last_decision <= 1'b0;
    else
      last_decision <= bits_next[0];

  assign bits_q[0] = last_decision;
  assign bits      = bits_q;
  assign up        = up_q;
  assign dn        = dn_q;

  // FALLING-EDGE REGISTERS
  // The top-plate reset moves on the falling edge so that its release, the
  // sampling instant, comes half a period before the bottom plates leave the
  // input. In cycle 15 it looks ahead at the mode of the next conversion.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      rst_top <= 1'b1;
    else if (in_cycle[15])
      rst_top <= (mode_next != MODE_STAIR);
    else if (in_cycle[3])
      rst_top <= 1'b0;
  end

  // Glitch-free because cmp_enable only changes while clk is high.
  assign cmp_clk = ~clk & cmp_enable;

endmodule

// CLOCK GATE
// A latch that is open while the clock is low, and an AND. Synthesis takes the kit's
// clock-gating cell, which is the same circuit.
module crucal_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK (clk), .GATE (enable), .GCLK (gated_clk));
`else
  logic enable_latched;

  always_latch
    if (!clk)
      enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
