`timescale 1ns/1ps

// ngspice's vlnggen shim shifts a 32-bit int, so no port is wider than 32 bits, and it
// may reorder ports: outputs are six vectors of one width, in declaration order.
module nepdac_ctrl_cosim (
    input  logic [21:0] in_bus,
    output logic [31:0] out0,
    output logic [31:0] out1,
    output logic [31:0] out2,
    output logic [31:0] out3,
    output logic [31:0] out4,
    output logic [31:0] out5
);

  logic [191:0] out_bus;

  logic [3:0]  rdata;
  logic        rrange, cal_done, cal_busy, cal_incomplete, range_any;
  logic [14:0] d_t, park_u, park_ub;
  logic [3:0]  d_b;
  logic        park_r, park_rb, temp_en, cmp_en, cmp_enb, eq, eqb, cmp_clk, clk_en, latch_clk,
               pd_core;
  logic [47:0] sk, srb;

  nepdac_ctrl ctrl (
      .clk(in_bus[0]), .rst_n(in_bus[1]), .pd(in_bus[2]), .cal_start(in_bus[3]),
      .din(in_bus[11:4]), .cmp_out(in_bus[12]), .we(in_bus[13]), .addr(in_bus[17:14]),
      .wdata(in_bus[21:18]),
      .rdata, .rrange, .cal_done, .cal_busy, .cal_incomplete, .range_any,
      .d_t, .d_b, .park_u, .park_ub, .park_r, .park_rb, .temp_en, .sk, .srb,
      .cmp_en, .cmp_enb, .eq, .eqb, .cmp_clk, .clk_en, .latch_clk, .pd_core);

  assign {out5, out4, out3, out2, out1, out0} = out_bus;
  assign out_bus = {27'd0, rdata, rrange, cal_done, cal_busy, cal_incomplete, range_any,
                    pd_core, latch_clk, clk_en, cmp_clk, eqb, eq, cmp_enb, cmp_en,
                    srb, sk, temp_en, park_rb, park_r, park_ub, park_u, d_b, d_t};

  // trim log for the bench's record
  always @(posedge in_bus[0])
    if (ctrl.state == ctrl.COMMIT)
      for (int i = 0; i < 16; i++)
        $display("trim %0s%0d code = %0d range = %0d", i == 15 ? "temp" : "unary",
                 i == 15 ? 0 : i,
                 ctrl.scratch[i][3] ? int'(ctrl.scratch[i]) - 16 : int'(ctrl.scratch[i]),
                 ctrl.range_scratch[i]);

endmodule
