// Flat port wrapper of crucal_sar for the ngspice d_cosim model.

module crucal_cosim (
  input  logic [13:0] in,
  output logic [27:0] out_status,   // out[73:46]
  output logic [20:0] out_code,     // out[45:25]
  output logic [24:0] out_drive     // out[24:0]
);

  // The vlnggen shim handles ports of up to 32 bits only, so the 74-bit
  // output word leaves in three slices. Verilator keeps the declaration
  // order, and the instance still lists out[73] first and out[0] last.
  logic [73:0] out;

  assign {out_status, out_code, out_drive} = out;

  crucal_sar sar (
    .clk         (in[0]),
    .rst_n       (in[1]),
    .cmp_p       (in[2]),
    .cmp_n       (in[3]),
    .cal_req     (in[4]),
    .nmc_load    (in[5]),
    .nmc_in      (in[13:6]),
    .smp         (out[0]),
    .rst_top     (out[1]),
    .cal_en      (out[2]),
    .pump        (out[3]),
    .cmp_clk     (out[4]),
    .up          (out[14:5]),
    .dn          (out[24:15]),
    .dout        (out[34:25]),
    .draw        (out[45:35]),
    .valid       (out[46]),
    .cal_busy    (out[47]),
    .cal_done    (out[48]),
    .cal_fail    (out[49]),
    .nmc_sum     (out[57:50]),
    .last_count  (out[61:58]),
    .count_total (out[65:62]),
    .last_span   (out[73:66])
  );

endmodule
