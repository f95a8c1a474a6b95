// Known-answer cases for the array benches' search monitor, one case a run (+case=NAME).
`timescale 1ns/1ps

module search_monitor_tb;

  logic       clk = 1'b0;
  logic [1:0] match = 2'b11;
  logic       search = 1'b0;
  logic [1:0] expected = 2'bxx;
  string      name;

  search_monitor #(.ROWS(2)) dut (.clk, .match, .search, .expected);

  always #2.5 clk = !clk;

  // A search is set up at a falling edge; each output takes its new value the given time after
  // the rising edge that starts it.
  task automatic do_search(input logic [1:0] want, input logic [1:0] value0, input logic [1:0] value1,
                           input real delay0, input real delay1);
    search   = 1'b1;
    expected = want;
    @(posedge clk);
    fork
      begin #(delay0) match[0] = value0[0]; end
      begin #(delay1) match[1] = value1[0]; end
    join_none
    @(negedge clk);
    search   = 1'b0;
    expected = 2'bxx;
  endtask

  task automatic finish(input int want_errors, input real want_t_search);
    repeat (3) @(negedge clk);
    if (dut.errors != want_errors) begin
      $display("FAIL %s: %0d errors, expected %0d", name, dut.errors, want_errors);
    end else if (want_t_search > 0.0
                 && (dut.t_search < 0.99 * want_t_search || dut.t_search > 1.01 * want_t_search)) begin
      $display("FAIL %s: t_search %.4f ns, expected %.4f ns", name, dut.t_search, want_t_search);
    end else begin
      $display("PASS %s: %0d errors, t_search %.4f ns", name, dut.errors, dut.t_search);
    end
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) begin
      $display("FAIL: no +case given");
      $finish;
    end
    @(negedge clk);
    if (name == "known_delay") begin
      // entry 0 mismatches 1.234 ns after the clock, entry 1 matches and stays
      do_search(2'b10, 1'b0, 1'b1, 1.234, 0.5);
      finish(0, 1.234);
    end else if (name == "late_then_early") begin
      do_search(2'b10, 1'b0, 1'b1, 2.1, 0.5);
      do_search(2'b11, 1'b1, 1'b1, 0.9, 0.5);
      finish(0, 2.1);
    end else if (name == "early_then_late") begin
      do_search(2'b10, 1'b0, 1'b1, 0.9, 0.5);
      do_search(2'b11, 1'b1, 1'b1, 2.1, 0.5);
      finish(0, 2.1);
    end else if (name == "entry0_later") begin
      do_search(2'b00, 1'b0, 1'b0, 1.7, 0.8);
      finish(0, 1.7);
    end else if (name == "entry1_later") begin
      do_search(2'b00, 1'b0, 1'b0, 0.8, 1.7);
      finish(0, 1.7);
    end else if (name == "missing_edge") begin
      // the mismatch never reaches the output
      do_search(2'b10, 1'b1, 1'b1, 1.0, 0.5);
      finish(1, 0.0);
    end else if (name == "edge_after_cycle") begin
      // the output changes only after the next rising edge
      do_search(2'b10, 1'b0, 1'b1, 5.5, 0.5);
      finish(1, 0.0);
    end else if (name == "unknown_output") begin
      do_search(2'b10, 1'bx, 1'b1, 1.0, 0.5);
      finish(1, 0.0);
    end else if (name == "floating_output") begin
      do_search(2'b10, 1'bz, 1'b1, 1.0, 0.5);
      finish(1, 0.0);
    end else if (name == "unwritten_entry") begin
      // an entry not written yet is not judged, however it reads
      do_search(2'b1x, 1'bx, 1'b1, 1.0, 0.5);
      finish(0, 0.0);
    end else begin
      $display("FAIL %s: no such case", name);
      $finish;
    end
  end

endmodule
