// Known answers for ctrl's calibration against a behavioural replica, one group a run (+case=NAME).
`timescale 1ns/1ps

module ctrl_cal_tb;

  localparam logic [15:0] REPLICA_WORD = 16'h4000;
  localparam logic [15:0] KEY_A        = 16'hC000;  // bit 15 mismatches
  localparam logic [15:0] KEY_B        = 16'h0000;  // bit 14 mismatches
  localparam int          TIMEOUT      = 40;        // cycles after release without cal_done

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_force = 1'b0;
  logic [3:0]  cal_code_in = 4'd0;
  logic        rep_match = 1'b0;
  logic [16:0] sel;
  logic [15:0] d, k, m;
  logic [3:0]  code, cal_code;
  logic        se_l, we_l, cal_done, cal_fail;

  ctrl dut (
      .clk, .rst_n, .we(1'b0), .waddr(4'd0), .wdata(16'h0), .se(1'b0), .key(16'h0), .mask(16'h0),
      .cal_force, .cal_code_in, .rep_match,
      .sel, .d, .k, .m, .code, .se_l, .we_l, .cal_done, .cal_code, .cal_fail
  );

  always #2.5 clk = !clk;

  // REPLICA
  // rep_match[code] of each search: 1 reads match (the weak stack did not pull ML down in time).
  logic [15:0] match_a, match_b, match_m;
  logic        written = 1'b0;
  int          seed = 20261226;  // fixed: the replica's idle levels and the random tables
  int          searches = 0;

  // The macro takes an operation at the rising edge after ctrl launched it and answers 2 ns
  // later, so ctrl samples the answer at the next rising edge. Cycles without a search leave a
  // random level on rep_match, which ctrl must not read.
  always @(posedge clk) begin
    logic result;
    if (we_l) begin
      if (sel == (17'd1 << 16) && d == REPLICA_WORD) written = 1'b1;
      result = 1'($random(seed));
    end else if (se_l) begin
      searches++;
      if (!written || m != 16'h0) result = 1'bx;
      else if (k == KEY_A)        result = match_a[code];
      else if (k == KEY_B)        result = match_b[code];
      else if (k == REPLICA_WORD) result = match_m[code];
      else                        result = 1'bx;
    end else begin
      result = 1'($random(seed));
    end
    rep_match <= #2 result;
  end

  // REFERENCE: THE BINARY SEARCH OF THE THREE-CYCLE TRIALS, AND THE CYCLES OF TWO-CYCLE ONES
  // Cycles count rising edges from reset release to cal_done: two in the synchroniser, one
  // writing the replica, two a trial, one more a trial whose A read mismatch and B match (the
  // dropped speculative search), and four for the confirming pass.
  task automatic expect_of(output logic [3:0] want_code, output logic want_fail,
                           output int want_cycles);
    int lo, hi, c, at;
    bit a_pass, b_pass;
    lo = 0;
    hi = 15;
    want_cycles = 3;
    while (lo < hi) begin
      c = (lo + hi) / 2;
      at = cal_force ? cal_code_in : c;
      a_pass = !match_a[at];
      b_pass = !match_b[at];
      want_cycles += 2;
      if (a_pass && !b_pass) want_cycles += 1;
      if (a_pass && b_pass) hi = c;
      else                  lo = c + 1;
    end
    if (lo == 15) begin
      want_code = 4'd15;
      want_fail = 1'b1;
    end else begin
      at = cal_force ? cal_code_in : lo + 1;
      want_cycles += 4;
      want_fail = !(!match_a[at] && !match_b[at] && match_m[at]);
      want_code = want_fail ? 4'd15 : 4'(lo + 1);
    end
  endtask

  // ONE CALIBRATION
  // rst_n falls between edges and rises 1.3 ns after a rising edge, as in the array benches.
  int cases = 0, failures = 0;
  int cycles_min = 1000, cycles_max = 0;

  task automatic calibrate(input string what);
    logic [3:0] want_code, got_code;
    logic       want_fail, got_fail;
    int         want_cycles, cycles;
    expect_of(want_code, want_fail, want_cycles);
    @(negedge clk);
    #0.7 rst_n = 1'b0;
    written = 1'b0;
    repeat (2) @(posedge clk);
    #1.3 rst_n = 1'b1;
    cycles = 0;
    while (!cal_done && cycles < TIMEOUT) begin
      @(posedge clk);
      cycles++;
      #0.1;
    end
    got_code = cal_code;
    got_fail = cal_fail;
    // in user mode the code follows cal_code, or cal_code_in when forced
    @(negedge clk);
    #0.1;
    cases++;
    if (!cal_done || got_code !== want_code || got_fail !== want_fail || cycles != want_cycles
        || code !== (cal_force ? cal_code_in : want_code)) begin
      failures++;
      if (failures <= 5)
        $display("  %s: cal_done %b code %0d fail %b after %0d cycles, code pin %0d; expected code %0d fail %b after %0d cycles",
                 what, cal_done, got_code, got_fail, cycles, code, want_code, want_fail, want_cycles);
    end
    if (cycles < cycles_min) cycles_min = cycles;
    if (cycles > cycles_max) cycles_max = cycles;
  endtask

  // earliest code at which a search reads mismatch; 16: never
  function automatic logic [15:0] from_code(input int earliest);
    logic [15:0] table_;
    for (int c = 0; c < 16; c++) table_[c] = (c < earliest);
    return table_;
  endfunction

  task automatic verdict(input string name);
    if (cases > 0 && failures == 0)
      $display("PASS %s: %0d calibrations, %0d to %0d cycles", name, cases, cycles_min, cycles_max);
    else
      $display("FAIL %s: %0d of %0d calibrations wrong", name, failures, cases);
    $finish;
  endtask

  string name;

  initial begin
    if (!$value$plusargs("case=%s", name)) begin
      $display("FAIL: no +case given");
      $finish;
    end
    match_m = 16'hFFFF;
    if (name == "earliest") begin
      // every earliest passing code of A and of B, independently
      for (int pa = 0; pa < 16; pa++)
        for (int pb = 0; pb < 16; pb++) begin
          match_a = from_code(pa);
          match_b = from_code(pb);
          calibrate($sformatf("A from %0d, B from %0d", pa, pb));
        end
      verdict(name);
    end else if (name == "equal_halves") begin
      // both weak bits alike: no trial is redone
      for (int p = 0; p < 16; p++) begin
        match_a = from_code(p);
        match_b = from_code(p);
        calibrate($sformatf("A and B from %0d", p));
      end
      verdict(name);
    end else if (name == "open_replica") begin
      // every search reads match
      match_a = 16'hFFFF;
      match_b = 16'hFFFF;
      calibrate("open replica");
      verdict(name);
    end else if (name == "one_stack_open") begin
      // one weak stack never pulls ML down
      for (int p = 0; p < 16; p++) begin
        match_a = 16'hFFFF;
        match_b = from_code(p);
        calibrate($sformatf("A never, B from %0d", p));
        match_a = from_code(p);
        match_b = 16'hFFFF;
        calibrate($sformatf("A from %0d, B never", p));
      end
      verdict(name);
    end else if (name == "confirm_fails") begin
      // the full-match word reads mismatch at every code, or A stops passing at the guard code
      for (int p = 0; p < 15; p++) begin
        match_a = from_code(p);
        match_b = from_code(p);
        match_m = 16'h0000;
        calibrate($sformatf("full match reads mismatch, A and B from %0d", p));
        match_m = 16'hFFFF;
        match_a = from_code(p) | (16'h1 << (p + 1));
        calibrate($sformatf("A from %0d but not at %0d", p, p + 1));
      end
      verdict(name);
    end else if (name == "random_tables") begin
      // replicas that are no threshold at all, fixed seed
      for (int trial = 0; trial < 2000; trial++) begin
        match_a = 16'($random(seed));
        match_b = 16'($random(seed));
        match_m = 16'($random(seed)) | 16'($random(seed));
        calibrate($sformatf("tables A %h B %h M %h", match_a, match_b, match_m));
      end
      verdict(name);
    end else if (name == "forced_code") begin
      // cal_force: every search uses cal_code_in, and so does the code pin afterwards
      cal_force = 1'b1;
      for (int forced = 0; forced < 16; forced++)
        for (int p = 0; p < 16; p += 3) begin
          cal_code_in = 4'(forced);
          match_a = from_code(p);
          match_b = from_code(15 - p);
          calibrate($sformatf("forced %0d, A from %0d, B from %0d", forced, p, 15 - p));
        end
      verdict(name);
    end else if (name == "reset_during") begin
      // reset in the middle of calibration starts it again from the top
      for (int pa = 0; pa < 16; pa += 5)
        for (int pb = 0; pb < 16; pb += 3)
          for (int after = 1; after < 16; after += 2) begin
            match_a = from_code(pa);
            match_b = from_code(pb);
            @(negedge clk);
            #0.7 rst_n = 1'b0;
            repeat (2) @(posedge clk);
            #1.3 rst_n = 1'b1;
            repeat (after) @(posedge clk);
            #0.7 rst_n = 1'b0;
            calibrate($sformatf("reset %0d cycles in, A from %0d, B from %0d", after, pa, pb));
          end
      verdict(name);
    end else begin
      $display("FAIL %s: no such case", name);
      $finish;
    end
  end

endmodule
