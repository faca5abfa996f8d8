`timescale 1ns/1ps

module ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        pd = 1'b1;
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

  always #10 clk = ~clk;

  // analog stand-in: currents in uA, OUT = 1 when CALB - CALA exceeds the trip. each caldac
  // (unary 0 to 14, then the temp source's) has its own bit weights, summed in model/search.py's
  // order so that the shared vectors decide every compare as the model does.
  real i_unary [15];
  real i_temp;
  real i_ref;
  real sink_ua [16][3];
  real source_ua [16][3];
  real trip_ua = 0.0;
  int  stuck = 0;
  int  flip_at = -1;
  int  compare_count = 0;
  int  failures = 0;
  int  run_cycles = 0;

  function automatic real caldac_ua(input int i);
    real s = 0.0;
    for (int k = 0; k < 3; k++) begin
      if (sk[3*i + k]) s += sink_ua[i][k];
      if (!srb[3*i + k]) s -= source_ua[i][k];
    end
    return s;
  endfunction

  // the same current for a signed code, as the controller shows it in sign and magnitude
  function automatic real caldac_code_ua(input int i, input int c);
    real s = 0.0;
    int m = (c < 0) ? -c : c;
    for (int k = 0; k < 3; k++)
      if ((m >> k) & 1) s += (c > 0) ? sink_ua[i][k] : -source_ua[i][k];
    return s;
  endfunction

  task automatic set_steps(input real step);
    for (int i = 0; i < 16; i++)
      for (int k = 0; k < 3; k++) begin
        sink_ua[i][k] = step * (1 << k);
        source_ua[i][k] = step * (1 << k);
      end
  endtask

  function automatic real cala_ua();
    return temp_en ? i_temp + caldac_ua(15) : 0.0;
  endfunction

  function automatic real calb_ua();
    real s = park_r ? i_ref : 0.0;
    for (int i = 0; i < 15; i++)
      if (park_u[i]) s += i_unary[i] + caldac_ua(i);
    return s;
  endfunction

  // dr3: the buses are equalised at every code change and left open 50 ns before a decision
  realtime eq_opened = 0;
  always @(negedge eq) eq_opened = $realtime;
  always @(sk or srb) begin
    #1;
    if (dut.state == dut.SEARCH && !eq) fail("caldac code moved with the buses open");
  end

  always @(posedge cmp_clk) begin
    logic decision;
    if (eq || $realtime - eq_opened < 50.0) fail("decision less than 50 ns after the buses opened");
    decision = (calb_ua() - cala_ua() > trip_ua);
    if (stuck == 1) decision = 1'b1;
    if (stuck == 2) decision = 1'b0;
    if (compare_count == flip_at && calb_ua() - cala_ua() - trip_ua < 0.3
        && calb_ua() - cala_ua() - trip_ua > -0.3)
      decision = ~decision;
    compare_count++;
    cmp_out <= decision;
  end

  // the switch latches hold still while the comparator works (DR9); cmp_en is read after
  // the edge, since a new cal_start's flush clocks the latches as the comparator turns off
  int latch_edges = 0;
  always @(posedge latch_clk) begin
    latch_edges++;
    #1;
    if (cmp_en) fail("latch clock running in calibration");
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s (t = %0t)", what, $time);
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic power_up();
    rst_n = 1'b0;
    pd = 1'b1;
    cal_start = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    pd = 1'b0;
    latch_edges = 0;
    cycles(12);
    // the latches start from an unknown state, so they take the data once after reset
    if (latch_edges != 1) fail($sformatf("%0d latch clock edges after reset, expected 1", latch_edges));
  endtask

  task automatic start_cal();
    @(negedge clk);
    cal_start = 1'b1;
    cycles(3);
    @(negedge clk);
    cal_start = 1'b0;
  endtask

  task automatic wait_done(input int limit);
    int n = 0;
    cycles(4);
    while (cal_busy && n < limit) begin
      cycles(1);
      n++;
    end
    if (cal_busy) fail("calibration did not end");
  endtask

  function automatic int code_of(input logic [3:0] c);
    return c[3] ? int'(c) - 16 : int'(c);
  endfunction

  task automatic read_code(input int i, output int c, output logic r);
    @(negedge clk);
    addr = 4'(i);
    #1;
    c = code_of(rdata);
    r = rrange;
  endtask

  // the search's own result, from the noise-free comparator
  function automatic int expect_temp();
    int c;
    for (c = -7; c <= 7; c++)
      if (!(i_ref - (i_temp + caldac_code_ua(15, c)) > trip_ua)) return c;
    return 7;
  endfunction

  function automatic int expect_unary(input int i, input real temp_eff);
    int c;
    for (c = 7; c >= -7; c--)
      if (!((i_unary[i] + caldac_code_ua(i, c)) - temp_eff > trip_ua)) return c;
    return -7;
  endfunction

  task automatic check_all(input string name, input int slack);
    int c, want;
    logic r;
    real temp_eff;
    read_code(15, c, r);
    want = expect_temp();
    if (c < want - slack || c > want + slack)
      fail($sformatf("%s: temp code %0d, expected %0d", name, c, want));
    temp_eff = i_temp + caldac_code_ua(15, c);
    for (int i = 0; i < 15; i++) begin
      read_code(i, c, r);
      want = expect_unary(i, temp_eff);
      if (c < want - slack || c > want + slack)
        fail($sformatf("%s: unary %0d code %0d, expected %0d", name, i, c, want));
    end
  endtask

  task automatic set_cells(input real spread, input real temp_error);
    i_ref = 64.0;
    i_temp = 64.0 + temp_error;
    for (int i = 0; i < 15; i++)
      i_unary[i] = 64.0 + spread * ($urandom_range(2000) - 1000) / 1000.0;
  endtask

  task automatic run_cal(input string name, input int slack);
    compare_count = 0;
    start_cal();
    wait_done(2000);
    if (!cal_done) fail({name, ": cal_done low after the run"});
    if (cal_incomplete) fail({name, ": incomplete flag after a whole run"});
    check_all(name, slack);
  endtask

  // directed: one unary cell against the calibrated temp, in steps of the search
  task automatic unary_case(input real high_by, input int lo, input int hi, input logic flag);
    int c;
    logic r;
    real temp_eff;
    set_cells(0.0, 0.0);
    trip_ua = 0.0;
    compare_count = 0;
    start_cal();
    wait_done(2000);
    read_code(15, c, r);
    temp_eff = i_temp + caldac_code_ua(15, c);
    i_unary[3] = temp_eff + high_by;
    start_cal();
    wait_done(2000);
    read_code(3, c, r);
    if (c < lo || c > hi)
      fail($sformatf("unary %0.2f uA off: code %0d, expected %0d..%0d", high_by, c, lo, hi));
    if (r !== flag)
      fail($sformatf("unary %0.2f uA off: range flag %0b, expected %0b", high_by, r, flag));
  endtask

  task automatic temp_case(input real low_by, input int want, input logic flag);
    int c;
    logic r;
    set_cells(0.0, -low_by);
    trip_ua = 0.0;
    start_cal();
    wait_done(2000);
    read_code(15, c, r);
    if (c != want)
      fail($sformatf("temp %0.2f uA low: code %0d, expected %0d", low_by, c, want));
    if (r !== flag)
      fail($sformatf("temp %0.2f uA low: range flag %0b, expected %0b", low_by, r, flag));
  endtask

  // one vector: the reference, temp and unary currents, six bit weights a caldac, the trip,
  // then the expected 16 codes and 16 range flags; a missing or short file fails
  task automatic vector_cases();
    string path;
    int fd, got, ch, count, c;
    int want_code [16];
    int want_flag [16];
    logic r;
    string line;
    count = 0;
    if (!$value$plusargs("vectors=%s", path)) begin
      fail("no vectors file given (+vectors=PATH)");
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail({"cannot open the vectors file ", path});
      return;
    end
    forever begin
      ch = $fgetc(fd);
      if (ch == "#") begin
        void'($fgets(line, fd));
        continue;
      end
      if (ch < 0) break;
      void'($ungetc(ch, fd));
      got = $fscanf(fd, "%f", i_ref);
      if (got != 1) break;
      got += $fscanf(fd, "%f", i_temp);
      for (int i = 0; i < 15; i++) got += $fscanf(fd, "%f", i_unary[i]);
      for (int i = 0; i < 16; i++) begin
        for (int k = 0; k < 3; k++) got += $fscanf(fd, "%f", sink_ua[i][k]);
        for (int k = 0; k < 3; k++) got += $fscanf(fd, "%f", source_ua[i][k]);
      end
      got += $fscanf(fd, "%f", trip_ua);
      for (int i = 0; i < 16; i++) got += $fscanf(fd, "%d", want_code[i]);
      for (int i = 0; i < 16; i++) got += $fscanf(fd, "%d", want_flag[i]);
      if (got != 146) begin
        fail($sformatf("vector %0d: %0d fields read, expected 146", count, got));
        break;
      end
      run_cal_only($sformatf("vector %0d", count));
      for (int i = 0; i < 16; i++) begin
        read_code(i, c, r);
        if (c != want_code[i])
          fail($sformatf("vector %0d: code %0d is %0d, the model's %0d", count, i, c, want_code[i]));
        if (r !== 1'(want_flag[i]))
          fail($sformatf("vector %0d: range flag %0d is %0b, the model's %0d", count, i, r,
                         want_flag[i]));
      end
      count++;
      // the newline after the flags
      void'($fgetc(fd));
    end
    $fclose(fd);
    if (count == 0) fail({"no vectors in ", path});
    $display("%0d shared vectors run", count);
  endtask

  task automatic run_cal_only(input string name);
    compare_count = 0;
    start_cal();
    wait_done(2000);
    if (!cal_done) fail({name, ": cal_done low after the run"});
    if (cal_incomplete) fail({name, ": incomplete flag after a whole run"});
  endtask

  // the lines that must hold still in power-down
  logic [136:0] watched;
  assign watched = {d_t, d_b, park_u, park_r, temp_en, sk, srb, cmp_en, eq, cmp_clk, clk_en,
                    latch_clk};

  task automatic check_still(input string name, input int n);
    logic [136:0] held;
    held = watched;
    for (int k = 0; k < n; k++) begin
      din = 8'(k[0] ? 8'hff : 8'h00);
      cycles(1);
      if (watched !== held) begin
        fail({name, ": a line moved in power-down"});
        break;
      end
    end
  endtask

  task automatic abort_case(input string how, input int after);
    int old_codes [16];
    int c;
    logic r;
    for (int i = 0; i < 16; i++) begin
      read_code(i, c, r);
      old_codes[i] = c;
    end
    set_cells(3.0, 2.0);
    start_cal();
    cycles(after);
    if (how == "pd") begin
      @(negedge clk);
      pd = 1'b1;
      cycles(5);
      @(negedge clk);
      if (cal_busy) fail($sformatf("pd after %0d cycles: still busy", after));
      if (cal_done) fail($sformatf("pd after %0d cycles: cal_done high", after));
      if (!cal_incomplete) fail($sformatf("pd after %0d cycles: no incomplete flag", after));
      if (park_u != 0 || park_r || temp_en || cmp_en || cmp_clk)
        fail($sformatf("pd after %0d cycles: calibration lines left on (%h %b %b %b %b)",
                       after, park_u, park_r, temp_en, cmp_en, cmp_clk));
      check_still($sformatf("pd after %0d cycles", after), 40);
      for (int i = 0; i < 16; i++) begin
        read_code(i, c, r);
        if (c != old_codes[i]) fail($sformatf("pd after %0d cycles: code %0d lost", after, i));
      end
      // a request within 10 cycles of pd's fall is refused
      @(negedge clk);
      pd = 1'b0;
      cycles(2);
      start_cal();
      cycles(3);
      if (cal_busy) fail("cal_start taken less than 10 cycles after pd fell");
      cycles(12);
    end else if (how == "rst") begin
      @(negedge clk);
      rst_n = 1'b0;
      cycles(2);
      for (int i = 0; i < 16; i++) begin
        read_code(i, c, r);
        if (c != 0) fail($sformatf("rst_n after %0d cycles: code %0d not cleared", after, i));
      end
      if (cal_done || cal_busy) fail("rst_n: cal_done or busy left high");
      rst_n = 1'b1;
      cycles(12);
    end else begin
      // a new request restarts the search from phase a and then commits
      start_cal();
      cycles(3);
      if (!cal_busy) fail($sformatf("restart after %0d cycles: not busy", after));
      if (!cal_incomplete) fail($sformatf("restart after %0d cycles: no incomplete flag", after));
      for (int i = 0; i < 16; i++) begin
        read_code(i, c, r);
        if (c != old_codes[i]) fail($sformatf("restart after %0d cycles: code %0d changed mid-run", after, i));
      end
      wait_done(2000);
      check_all($sformatf("restart after %0d cycles", after), 0);
    end
  endtask

  task automatic datapath_case();
    @(negedge clk);
    din = 8'h7f;
    cycles(3);
    if (d_t !== 15'h007f || d_b !== 4'hf) fail("decode of 127");
    @(negedge clk);
    din = 8'h80;
    @(posedge clk);
    #1;
    if (d_t !== 15'h007f) fail("data launched on the rising edge");
    @(negedge clk);
    #1;
    if (d_t !== 15'h00ff || d_b !== 4'h0) fail("decode of 128 at the falling edge");
    @(posedge clk);
    #1;
    if (d_t !== 15'h00ff || d_b !== 4'h0) fail("data moved at the next rising edge");
    if (latch_clk !== 1'b1) fail("latch clock stopped at a rising edge that takes new data");
    @(negedge clk);
    #1;
    if (latch_clk !== 1'b0) fail("latch clock high after a falling edge");
    // a held code moves no latch
    repeat (3) begin
      @(posedge clk);
      #1;
      if (latch_clk !== 1'b0) fail("latch clock running on a held code");
    end
    @(negedge clk);
    din = 8'h81;
    cycles(2);
    #1;
    if (d_b !== 4'h1 || latch_clk !== 1'b1) fail("latch clock stopped when one binary bit moved");
  endtask

  initial begin
    int seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    void'($urandom(seed));
    set_steps(1.0);
    power_up();

    datapath_case();

    // dr2: directed cases
    unary_case(3.0, -4, -3, 1'b0);
    unary_case(-6.5, 6, 6, 1'b0);
    unary_case(6.5, -7, -7, 1'b0);
    unary_case(-7.5, 7, 7, 1'b1);
    unary_case(7.5, -7, -7, 1'b1);
    temp_case(6.5, 7, 1'b0);
    temp_case(-6.5, -6, 1'b0);
    temp_case(7.5, 7, 1'b1);
    temp_case(-7.5, -7, 1'b1);

    set_cells(2.0, 0.0);
    stuck = 1;
    start_cal();
    wait_done(2000);
    stuck = 0;
    begin
      int c;
      logic r;
      read_code(15, c, r);
      if (c != 7 || !r) fail("stuck-high comparator: temp not at +7 with its flag");
      read_code(0, c, r);
      if (c != -7 || !r) fail("stuck-high comparator: unary not at -7 with its flag");
    end
    stuck = 2;
    start_cal();
    wait_done(2000);
    stuck = 0;
    begin
      int c;
      logic r;
      read_code(15, c, r);
      if (c != -7 || !r) fail("stuck-low comparator: temp not at -7 with its flag");
      read_code(0, c, r);
      if (c != 7 || !r) fail("stuck-low comparator: unary not at +7 with its flag");
    end

    // one wrong decision near balance moves a code by one at most
    for (int k = 0; k < 64; k++) begin
      set_cells(2.5, 1.0);
      for (int i = 0; i < 15; i++) i_unary[i] += 0.1;
      trip_ua = 0.0;
      flip_at = k;
      run_cal($sformatf("wrong decision at compare %0d", k), 1);
      flip_at = -1;
    end

    // random cells and offsets
    for (int n = 0; n < 40; n++) begin
      set_cells(3.0, ($urandom_range(400) - 200) / 100.0);
      trip_ua = ($urandom_range(200) - 100) / 100.0;
      set_steps(0.9 + $urandom_range(20) / 100.0);
      run_cal($sformatf("random %0d", n), 0);
    end
    set_steps(1.0);
    trip_ua = 0.0;

    // the model's shared vectors: every code and flag as model/search.py gives them
    vector_cases();
    set_steps(1.0);
    trip_ua = 0.0;

    // dr8: aborts in every state, over the length of a whole run
    set_cells(3.0, 2.0);
    start_cal();
    run_cycles = 4;
    while (cal_busy) begin
      cycles(1);
      run_cycles++;
    end
    for (int after = 1; after < 90; after += 4) abort_case("pd", after);
    for (int after = 1; after < 90; after += 7) abort_case("start", after);
    for (int after = 90; after < run_cycles - 4; after += 23) abort_case("pd", after);
    for (int after = 90; after < run_cycles - 4; after += 37) abort_case("start", after);
    abort_case("rst", 300);

    // codes written and read over the port
    @(negedge clk);
    for (int i = 0; i < 16; i++) begin
      we = 1'b1;
      addr = 4'(i);
      wdata = 4'(i - 7);
      @(negedge clk);
    end
    we = 1'b0;
    for (int i = 0; i < 16; i++) begin
      int c;
      logic r;
      read_code(i, c, r);
      if (c != ((i == 15) ? -7 : i - 7)) fail($sformatf("code port: cell %0d reads %0d", i, c));
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
