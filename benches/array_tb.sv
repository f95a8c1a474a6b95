// Pattern driver and checker around ctrl for the transistor-level array benches.
`timescale 1ns/1ps

module array_tb #(
    parameter int ROWS            = 16,  // 16: whole array; 2: the slice's two data rows
    parameter real RESET_NS       = 12,  // VREF's 1 ns ramp, then 5 RC behind 500 ohm and 4 pF (10.2 ns)
    parameter int CAL_CYCLES      = 19,  // after reset release: 15, one more a redone trial, 19 at most
    parameter int RANDOM_SEARCHES = 8,
    parameter int SLICE_PAIRS     = 1,   // slice: full-match and one-bit-mismatch search pairs
    parameter int FORCE_CODE      = -1,  // 0 to 15: cal_force with this code (drift runs); -1: unused
    parameter bit ROW_PATTERN     = 0    // slice rows: one-bit mismatch at each position, both polarities
) (
    // ngspice's Icarus bridge stalls on some bits of ports wider than eight, so every port
    // here is eight bits or less
    input  logic       clk,
    input  logic       rep_match,
    input  logic [7:0] match_hi,
    input  logic [7:0] match_lo,
    output logic       fin,       // high once the figures are printed: the deck stops there
    output logic [8:0] out8,      // pwin, mark, we_l, se_l, code, sel[16]
    output logic [7:0] out7, out6, out5, out4, out3, out2, out1, out0
);

  logic [15:0]     match_all;
  logic [ROWS-1:0] match;

  assign match_all = {match_hi, match_lo};
  assign match     = match_all[ROWS-1:0];

  // USER PINS
  logic        rst_n = 1'b0;
  logic        we = 1'b0, se = 1'b0;
  logic [3:0]  waddr = '0;
  logic [15:0] wdata = '0, key = '0, mask = '0;

  logic [16:0] sel;
  logic [15:0] d, k, m;
  logic [3:0]  code, cal_code;
  logic        se_l, we_l, cal_done, cal_fail;
  logic        pwin = 1'b0, mark = 1'b0;

  ctrl u_ctrl (
      .clk, .rst_n, .we, .waddr, .wdata, .se, .key, .mask,
      .cal_force(FORCE_CODE >= 0), .cal_code_in((FORCE_CODE >= 0) ? 4'(FORCE_CODE) : 4'd0), .rep_match,
      .sel, .d, .k, .m, .code, .se_l, .we_l, .cal_done, .cal_code, .cal_fail
  );

  // The negedge registers of ctrl are unknown until the first falling edge. An unknown into a
  // dac_bridge stalls ngspice's time steps, so it is driven as 0; the logic bench's reset test
  // judges the unknowns themselves.
  logic [72:0] launch, known;

  assign launch = {pwin, mark, we_l, se_l, code, sel, d, k, m};

  always @* begin
    for (int bit_index = 0; bit_index < 73; bit_index++)
      known[bit_index] = (launch[bit_index] === 1'b1);
    {out8, out7, out6, out5, out4, out3, out2, out1, out0} = known;
  end

  // OPERATION LIST
  localparam int MAX_OPS = 128;
  localparam logic [11:0] P = 12'hA5A;

  logic        op_write[MAX_OPS];
  logic [3:0]  op_addr[MAX_OPS];
  logic [15:0] op_data[MAX_OPS];   // write data or search key
  logic [15:0] op_mask[MAX_OPS];
  logic        op_power[MAX_OPS];  // inside the power window
  logic        op_mark[MAX_OPS];   // marked for the bench's matchline measures
  int          op_count = 0;

  function automatic logic [15:0] word_of(input int entry);
    logic [11:0] upper;
    upper = (entry % 2 == 0) ? P : ~P;
    return {upper, 4'(entry)};
  endfunction

  task automatic add_write(input int entry, input logic [15:0] data);
    op_write[op_count] = 1'b1;
    op_addr[op_count]  = 4'(entry);
    op_data[op_count]  = data;
    op_mask[op_count]  = 16'h0;
    op_power[op_count] = 1'b0;
    op_mark[op_count]  = 1'b0;
    op_count++;
  endtask

  task automatic add_search(input logic [15:0] search_key, input logic [15:0] search_mask,
                            input logic power, input logic marked = 1'b0);
    op_write[op_count] = 1'b0;
    op_addr[op_count]  = 4'd0;
    op_data[op_count]  = search_key;
    op_mask[op_count]  = search_mask;
    op_power[op_count] = power;
    op_mark[op_count]  = marked;
    op_count++;
  endtask

  logic [15:0] lfsr = 16'hACE1;

  function automatic logic [15:0] lfsr_next(input logic [15:0] value);
    return {value[14:0], value[15] ^ value[13] ^ value[12] ^ value[10]};
  endfunction

  // slice: row 1 differs from row 0 at bit 15 only, so each search is a full match of one row
  // and a bit-15 mismatch of the other, through SL and /D in the first and SLB and D in the second
  localparam logic [15:0] SLICE_WORD = 16'hA5C3;

  initial if (ROWS == 2 && ROW_PATTERN) begin
    // row 0 holds the word and row 1 its complement, then the reverse, so that each bit of row 0
    // mismatches once through SL and /D and once through SLB and D
    for (int pass = 0; pass < 2; pass++) begin
      logic [15:0] word;
      word = (pass == 0) ? SLICE_WORD : ~SLICE_WORD;
      add_write(0, ~word);
      add_write(0, word);
      add_write(1, ~word);
      add_search(word, 16'h0000, 1'b0);
      for (int position = 15; position >= 0; position--)
        add_search(word ^ (16'h1 << position), 16'h0000, 1'b0);
      for (int position = 15; position >= 0; position -= 5)
        add_search(word ^ (16'h1 << position), 16'h1 << position, 1'b0);
    end
  end else if (ROWS == 2) begin
    for (int entry = 0; entry < 2; entry++) begin
      add_write(entry, ~(SLICE_WORD ^ (16'(entry) << 15)));
      add_write(entry, SLICE_WORD ^ (16'(entry) << 15));
    end
    for (int pair = 0; pair < SLICE_PAIRS; pair++) begin
      add_search(SLICE_WORD, 16'h0000, 1'b0, pair == 0);
      add_search(SLICE_WORD ^ 16'h8000, 16'h0000, 1'b0, pair == 0);
    end
  end else begin
    // complement, word, then an unmasked full match: all 16 cells of the row flip first
    for (int entry = 0; entry < 2; entry++) begin
      add_write(entry, ~word_of(entry));
      add_write(entry, word_of(entry));
      add_search(word_of(entry), 16'h0000, 1'b0);
    end
    for (int entry = 2; entry < 16; entry++) add_write(entry, word_of(entry));

    // index pass in Gray order, upper bits masked
    for (int index = 0; index < 16; index++) add_search(16'(index ^ (index >> 1)), 16'hFFF0, 1'b0);

    // upper pass from P (even entries) and from ~P (odd entries), bit 15 first
    for (int parity = 0; parity < 2; parity++) begin
      logic [15:0] base;
      base = {(parity == 0) ? P : ~P, 4'h0};
      add_search(base, 16'h000F, 1'b0);
      for (int position = 15; position >= 4; position--)
        add_search(base ^ (16'h1 << position), 16'h000F, 1'b0);
    end

    // every bit flipped and masked
    add_search(16'hFFFF, 16'hFFFF, 1'b0);

    // random keys
    for (int search = 0; search < RANDOM_SEARCHES; search++) begin
      lfsr = lfsr_next(lfsr);
      add_search(lfsr, 16'h0000, 1'b1);
    end
  end

  // SCHEDULE
  // The user pattern starts at the first falling edge with cal_done, or after CAL_CYCLES
  // without it, which counts as an error.
  int          cycles_since_release = 0;
  int          op_index = 0;
  int          cycles_after_last = 0;
  logic        started = 1'b0, done = 1'b0;

  initial fin = 1'b0;
  int          errors = 0, searches_wanted = 0;
  logic [15:0]     entries[ROWS];
  logic            search_next = 1'b0;
  logic [ROWS-1:0] expected_next;

  function automatic logic [ROWS-1:0] expect_of(input logic [15:0] search_key,
                                                input logic [15:0] search_mask);
    logic [ROWS-1:0] result;
    for (int entry = 0; entry < ROWS; entry++)
      result[entry] = ((entries[entry] ^ search_key) & ~search_mask) == 16'h0;
    return result;
  endfunction

  // rst_n is released between clock edges, as an asynchronous pin would be
  initial begin
    rst_n = 1'b0;
    #(RESET_NS);
    @(posedge clk);
    #1.3 rst_n = 1'b1;
  end

  always @(negedge clk) begin
    we <= 1'b0;
    se <= 1'b0;
    pwin <= 1'b0;
    mark <= 1'b0;
    search_next <= 1'b0;
    if (rst_n && !started && (cal_done || cycles_since_release >= CAL_CYCLES)) begin
      started = 1'b1;
      if (!cal_done) begin
        errors++;
        $display("array_tb: calibration not done %0d cycles after reset", CAL_CYCLES);
      end
      if (cal_fail) begin
        errors++;
        $display("array_tb: calibration failed");
      end
      $display("cal_cycles = %0d", cycles_since_release);
    end
    if (started && op_index < op_count) begin
      if (op_write[op_index]) begin
        we    <= 1'b1;
        waddr <= op_addr[op_index];
        wdata <= op_data[op_index];
        entries[op_addr[op_index]] = op_data[op_index];
      end else begin
        se            <= 1'b1;
        key           <= op_data[op_index];
        mask          <= op_mask[op_index];
        pwin          <= op_power[op_index];
        mark          <= op_mark[op_index];
        search_next   <= 1'b1;
        expected_next <= expect_of(op_data[op_index], op_mask[op_index]);
        searches_wanted++;
      end
      op_index++;
    end
  end

  // CHECK AT THE RISING EDGE THAT ENDS EACH SEARCH CYCLE
  search_monitor #(.ROWS(ROWS)) u_monitor (
      .clk, .match, .search(search_next), .expected(expected_next)
  );

  always @(posedge clk) begin
    if (rst_n) cycles_since_release++;
    if (started && op_index == op_count) cycles_after_last++;
    if (!done && cycles_after_last == 3) begin
      done = 1'b1;
      if (u_monitor.searches != searches_wanted) begin
        errors++;
        $display("array_tb: %0d searches judged of %0d", u_monitor.searches, searches_wanted);
      end
      errors += u_monitor.errors;
      $display("searches = %0d", u_monitor.searches);
      $display("search_errors = %0d", u_monitor.errors);
      $display("errors = %0d", errors);
      $display("t_search_ns = %.4f", u_monitor.t_search);
      $display("cal_code = %0d", cal_code);
      $display("cal_fail = %0d", cal_fail);
      // forced: the strobe used this code throughout; cal_fail is then the replica's verdict on it
      if (FORCE_CODE >= 0) $display("forced_code = %0d", FORCE_CODE);
      fin <= 1'b1;
    end
  end

endmodule
