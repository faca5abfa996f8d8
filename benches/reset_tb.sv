`timescale 1ns/1ps

module reset_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic        cal_start = 1'b0;
  logic [7:0]  din = 8'h5a;
  logic        cmp_out = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd3;
  logic [3:0]  wdata = 4'd0;
  logic [3:0]  rdata;
  logic        rrange, cal_done, cal_busy, cal_incomplete, range_any;
  logic [14:0] d_t, park_u, park_ub;
  logic [3:0]  d_b;
  logic        park_r, park_rb, temp_en, cmp_en, cmp_enb, eq, eqb, cmp_clk, clk_en, latch_clk,
               pd_core;
  logic [47:0] sk, srb;
  int          failures = 0;

  nepdac_ctrl dut (.*);

  always #10 clk = ~clk;
  always @(posedge clk) cmp_out <= $random;

  wire [163:0] outputs = {rdata, rrange, cal_done, cal_busy, cal_incomplete, range_any,
                          d_t, park_u, park_ub, d_b, park_r, park_rb, temp_en, cmp_en,
                          cmp_enb, eq, eqb, cmp_clk, clk_en, pd_core, sk, srb};

  // latch_clk comes from the kit's clock gate, whose enable latch rst_n does not reach: it
  // takes the cleared clk_en in the first low phase of clk, and is checked from then on
  task automatic check(input string when, input logic gate_settled);
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1;
      if ($isunknown(outputs) || (gate_settled && $isunknown(latch_clk))) begin
        failures++;
        $display("FAIL unknown output %s (addr %0d): %b %b", when, a, outputs, latch_clk);
        break;
      end
    end
  endtask

  initial begin
    // every register starts unknown; only rst_n may bring the outputs to known values
    #15 rst_n = 1'b0;
    #1 check("during the first reset", 1'b0);
    @(negedge clk);
    #1 check("during the first reset, clk low once", 1'b1);
    #40 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check("after the first reset", 1'b1);
    if (cal_done) begin
      failures++;
      $display("FAIL cal_done high after reset");
    end

    // a reset in the middle of a calibration
    repeat (12) @(posedge clk);
    cal_start = 1'b1;
    repeat (3) @(posedge clk);
    cal_start = 1'b0;
    repeat (150) @(posedge clk);
    #3 rst_n = 1'b0;
    #1 check("during a reset in calibration", 1'b1);
    if (cal_busy || cal_done) begin
      failures++;
      $display("FAIL busy or done during reset");
    end
    #30 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    check("after a reset in calibration", 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
