// Judges each search's match outputs and times the slowest output edge after the clock.
`timescale 1ns/1ps

module search_monitor #(
    parameter int ROWS = 16
) (
    input logic            clk,
    input logic [ROWS-1:0] match,
    input logic            search,    // the cycle starting at this rising edge is a search
    input logic [ROWS-1:0] expected   // its right result; X for an entry not written yet
);

  int  searches = 0;
  int  errors = 0;
  real t_search = 0.0;              // ns, clock rising to the last output change, worst case

  logic            judge = 1'b0;
  logic [ROWS-1:0] want;
  real             clk_rise_time = 0.0;
  real             last_change[ROWS];

  for (genvar entry = 0; entry < ROWS; entry++) begin : g_watch
    initial last_change[entry] = -1.0;
    always @(match[entry]) last_change[entry] = $realtime;
  end

  // The result of the search that started at the previous rising edge is read at this one, so
  // an output that is still unknown, floating or wrong a whole cycle later counts as an error.
  always @(posedge clk) begin
    real delay;
    if (judge) begin
      searches++;
      for (int entry = 0; entry < ROWS; entry++) begin
        if (want[entry] !== 1'bx && match[entry] !== want[entry]) begin
          errors++;
          $display("search_monitor: search %0d entry %0d read %b, expected %b",
                   searches, entry, match[entry], want[entry]);
        end
        if (last_change[entry] > clk_rise_time) begin
          delay = last_change[entry] - clk_rise_time;
          if (delay > t_search) t_search = delay;
        end
      end
    end
    judge         = search;
    want          = expected;
    clk_rise_time = $realtime;
  end

endmodule
