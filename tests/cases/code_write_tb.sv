`timescale 1ns/1ps

// plays a bench timeline (one "time_ps pins" row a line, pins as plan.PINS from the last to
// the first) into the controller with the benches' clock, then reads every code back
module code_write_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b0;
  logic        cal_start = 1'b0;
  logic [7:0]  din = '0;
  logic        cmp_out = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [3:0]  wdata = '0;
  logic [3:0]  rdata;
  logic        rrange, cal_done, cal_busy, cal_incomplete, range_any;
  logic [14:0] d_t, park_u, park_ub;
  logic [3:0]  d_b;
  logic        park_r, park_rb, temp_en, cmp_en, cmp_enb, eq, eqb, cmp_clk, clk_en, latch_clk,
               pd_core;
  logic [47:0] sk, srb;

  nepdac_ctrl dut (.*);

  // the benches' clock: low at 0, rising at 10 ns, period 20 ns
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #10 clk = 1'b0;
      #10;
    end
  end

  string  path;
  integer file, count;
  longint t_ps, now_ps;
  logic [18:0] pins;
  logic   busy_seen = 1'b0;

  always @(posedge clk) if (cal_busy) busy_seen <= 1'b1;

  initial begin
    if (!$value$plusargs("rows=%s", path)) $fatal(1, "no +rows=");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    now_ps = 0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%d %b\n", t_ps, pins);
      if (count != 2) $fatal(1, "bad row in %s", path);
      #((t_ps - now_ps) / 1000.0);
      now_ps = t_ps;
      {wdata, addr, we, din, cal_start, rst_n} = pins;
    end
    #100;
    for (int a = 0; a < 16; a++) begin
      addr = 4'(a);
      #1 $display("code %0d = %0d", a, $signed(rdata));
    end
    $display("cal_done = %0d", cal_done);
    $display("busy_seen = %0d", busy_seen);
    $finish;
  end

endmodule
