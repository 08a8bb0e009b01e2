// Icarus check that every output of crucal_sar is known after reset, whatever its inputs.

`timescale 1ns/1ps

module reset_tb;

  logic        clk;
  logic        rst_n;
  logic        cal_req;
  logic        nmc_load;
  logic [7:0]  nmc_in;
  logic        cmp_p, cmp_n;
  logic        smp, rst_top, cal_en, pump, cmp_clk;
  logic [9:0]  up, dn, dout;
  logic [10:0] draw;
  logic        valid, cal_busy, cal_done, cal_fail;
  logic [7:0]  nmc_sum, last_span;
  logic [3:0]  last_count, count_total;

  crucal_sar sar (
    .clk, .rst_n, .cal_req, .nmc_load, .nmc_in, .cmp_p, .cmp_n,
    .smp, .rst_top, .cal_en, .pump, .cmp_clk, .up, .dn, .dout, .draw, .valid,
    .cal_busy, .cal_done, .cal_fail, .nmc_sum, .last_count, .count_total, .last_span
  );

  logic [73:0] outputs;

  assign outputs = {smp, rst_top, cal_en, pump, cmp_clk, up, dn, dout, draw, valid, cal_busy, cal_done,
                    cal_fail, nmc_sum, last_count, count_total, last_span};

  int reset_x = 0;
  int seed = 7;

  task automatic count_unknown(input string when);
    int unknown;
    unknown = 0;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz)
        unknown++;
    if (unknown != 0)
      $display("%0d output bits unknown %s", unknown, when);
    reset_x += unknown;
  endtask

  task automatic randomise_inputs();
    clk      = 1'($random(seed));
    cal_req  = 1'($random(seed));
    nmc_load = 1'($random(seed));
    nmc_in   = 8'($random(seed));
    cmp_p    = 1'($random(seed));
    cmp_n    = 1'($random(seed));
  endtask

  // Releases reset with defined inputs and gives one clock.
  task automatic first_clock(input string when);
    clk = 1'b0;
    cal_req = 1'b0;
    nmc_load = 1'b0;
    nmc_in = 8'd0;
    cmp_p = 1'b1;
    cmp_n = 1'b0;
    #10 rst_n = 1'b1;
    #10 clk = 1'b1;
    #10 clk = 1'b0;
    #1 count_unknown({"after the first clock ", when});
  endtask

  initial begin
    // every input unknown, reset asserted
    {clk, cal_req, nmc_load, nmc_in, cmp_p, cmp_n} = 'x;
    rst_n = 1'bx;
    #10 rst_n = 1'b0;
    #10 count_unknown("in reset with unknown inputs");
    repeat (4) begin
      #5 clk = 1'bx;
      #5 clk = 1'b0;
    end
    count_unknown("in reset with an unknown clock");
    first_clock("from unknown inputs");

    // random inputs and edges while reset is held
    for (int trial = 0; trial < 8; trial++) begin
      #10 rst_n = 1'b0;
      repeat (8) begin
        #5 randomise_inputs();
      end
      #1 count_unknown($sformatf("in reset with random inputs, trial %0d", trial));
      first_clock($sformatf("from random inputs, trial %0d", trial));
    end

    $display("reset_x = %0d", reset_x);
    $finish;
  end

endmodule
