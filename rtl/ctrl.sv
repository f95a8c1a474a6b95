// Reset synchroniser, replica calibration and periphery drive of the ottmatchline CAM macro.
`timescale 1ns/1ps

module ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        we,
    input  logic [3:0]  waddr,
    input  logic [15:0] wdata,
    input  logic        se,
    input  logic [15:0] key,
    input  logic [15:0] mask,
    input  logic        cal_force,
    input  logic [3:0]  cal_code_in,
    input  logic        rep_match,
    output logic [16:0] sel,
    output logic [15:0] d,
    output logic [15:0] k,
    output logic [15:0] m,
    output logic [3:0]  code,
    output logic        se_l,
    output logic        we_l,
    output logic        cal_done,
    output logic [3:0]  cal_code,
    output logic        cal_fail
);

  localparam logic [15:0] REPLICA_WORD = 16'h4000;
  localparam logic [15:0] KEY_BIT15    = 16'hC000;  // mismatch at bit 15 through SL and /D
  localparam logic [15:0] KEY_BIT14    = 16'h0000;  // mismatch at bit 14 through SLB and D
  localparam int          REPLICA_ROW  = 16;

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  logic       arst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign arst_n = rst_sync[1];

  // CALIBRATION STATE
  // A trial searches A (bit 15 through SL and /D), then B (bit 14 through SLB and D), at one code.
  // A's result arrives while B executes: launch the next trial then, assuming B passes if A read
  // mismatch; if B then reads match, drop it and decide again from the failed trial.
  typedef enum logic [3:0] {
    S_WRITE_REP,
    S_TRIAL_A,
    S_TRIAL_B,
    S_CONFIRM_A,
    S_CONFIRM_B,
    S_CONFIRM_M,
    S_CONFIRM_WAIT,
    S_DONE
  } state_t;

  state_t     state;
  logic [3:0] lo, hi;
  logic [3:0] trial_code;
  logic       spec;       // the trial before this one was assumed to pass; its B result is due
  logic [3:0] spec_code;  // that trial's code
  logic [3:0] spec_hi;    // hi before that trial
  logic [1:0] confirm_ok;
  logic       fail_q;
  logic [3:0] final_code;

  // a trial settles when A's result arrives, and again a cycle later if B's contradicts it
  logic       settle;
  logic [3:0] next_lo, next_hi, next_mid;

  always_comb begin
    settle  = 1'b0;
    next_lo = lo;
    next_hi = hi;
    case (state)
      S_TRIAL_B: begin
        settle = 1'b1;
        if (rep_match) next_lo = trial_code + 4'd1;  // A read match: the trial failed
        else           next_hi = trial_code;         // assumed: B passes
      end
      S_TRIAL_A, S_CONFIRM_A:
        if (spec && rep_match) begin
          settle  = 1'b1;
          next_lo = spec_code + 4'd1;
          next_hi = spec_hi;
        end
      default: ;
    endcase
    next_mid = 4'((5'(next_lo) + 5'(next_hi)) >> 1);
  end

  // rep_match sampled here belongs to the search of the previous cycle
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      state      <= S_WRITE_REP;
      lo         <= 4'd0;
      hi         <= 4'd15;
      trial_code <= 4'd7;  // midpoint of 0 and 15
      spec       <= 1'b0;
      spec_code  <= 4'd0;
      spec_hi    <= 4'd15;
      confirm_ok <= 2'b00;
      fail_q     <= 1'b0;
      final_code <= 4'd15;
    end else begin
      case (state)
        S_WRITE_REP: state <= S_TRIAL_A;
        S_TRIAL_A: begin
          spec <= 1'b0;
          if (!settle) state <= S_TRIAL_B;
        end
        S_TRIAL_B: begin
          spec      <= !rep_match;
          spec_code <= trial_code;
          spec_hi   <= hi;
        end
        S_CONFIRM_A: begin
          spec <= 1'b0;
          if (!settle) state <= S_CONFIRM_B;
        end
        S_CONFIRM_B: begin
          confirm_ok[0] <= !rep_match;
          state         <= S_CONFIRM_M;
        end
        S_CONFIRM_M: begin
          confirm_ok[1] <= !rep_match;
          state         <= S_CONFIRM_WAIT;
        end
        S_CONFIRM_WAIT: begin
          if (!(confirm_ok[0] && confirm_ok[1] && rep_match)) begin
            fail_q     <= 1'b1;
            final_code <= 4'd15;
          end
          state <= S_DONE;
        end
        S_DONE: state <= S_DONE;
        default: state <= S_WRITE_REP;
      endcase
      if (settle) begin
        lo <= next_lo;
        hi <= next_hi;
        if (next_lo >= next_hi) begin
          // earliest passing code found; code 15 leaves no room for the guard step (code 15 is
          // only reached through a failed trial, never on an assumption)
          if (next_lo == 4'd15) begin
            fail_q     <= 1'b1;
            final_code <= 4'd15;
            state      <= S_DONE;
          end else begin
            final_code <= next_lo + 4'd1;
            state      <= S_CONFIRM_A;
          end
        end else begin
          trial_code <= next_mid;
          state      <= S_TRIAL_A;
        end
      end
    end

  // CALIBRATION OPERATION OF THE NEXT CYCLE
  logic        op_we, op_se;
  logic [15:0] op_key;
  logic [3:0]  op_code;

  always_comb begin
    op_we   = 1'b0;
    op_se   = 1'b0;
    op_key  = KEY_BIT15;
    op_code = trial_code;
    case (state)
      S_WRITE_REP: op_we = 1'b1;
      S_TRIAL_A:   op_se = 1'b1;
      S_TRIAL_B: begin
        op_se  = 1'b1;
        op_key = KEY_BIT14;
      end
      S_CONFIRM_A: begin
        op_se   = 1'b1;
        op_code = final_code;
      end
      S_CONFIRM_B: begin
        op_se   = 1'b1;
        op_key  = KEY_BIT14;
        op_code = final_code;
      end
      S_CONFIRM_M: begin
        op_se   = 1'b1;
        op_key  = REPLICA_WORD;
        op_code = final_code;
      end
      default: op_code = final_code;
    endcase
  end

  // PERIPHERY LAUNCH ON THE FALLING EDGE
  // The operation decided at a rising edge is launched at the following falling edge, so
  // that every periphery latch sees half a cycle of setup and of hold.
  logic        cal_we_q, cal_se_q;
  logic [15:0] cal_key_q;
  logic [3:0]  cal_code_q;
  logic        user_mode_q;

  always_ff @(negedge clk or negedge arst_n)
    if (!arst_n) begin
      cal_we_q <= 1'b0;
      cal_se_q <= 1'b0;
    end else begin
      cal_we_q <= op_we;
      cal_se_q <= op_se;
    end

  // No asynchronous reset here: the data, key and mode selects may only change at a falling
  // edge, so that a reset asserted while the latches close cannot mix two words.
  always_ff @(negedge clk) begin
    cal_key_q   <= op_key;
    cal_code_q  <= op_code;
    user_mode_q <= (state == S_DONE);
  end

  // DONE AND STATUS
  assign cal_done = (state == S_DONE);
  assign cal_fail = cal_done && fail_q;
  assign cal_code = final_code;

  // PERIPHERY MUXES
  logic        user_we, user_se;
  logic [16:0] user_sel;

  assign user_we  = we;
  assign user_se  = se && !we;
  assign user_sel = we ? (17'd1 << waddr) : 17'd0;

  // Reset takes the enables and selects away at once; a word already latched is then either
  // written whole or not at all.
  assign we_l = arst_n && (user_mode_q ? user_we : cal_we_q);
  assign se_l = arst_n && (user_mode_q ? user_se : cal_se_q);
  assign sel  = {17{arst_n}} & (user_mode_q ? user_sel : (cal_we_q ? (17'd1 << REPLICA_ROW) : 17'd0));
  assign d    = user_mode_q ? wdata : REPLICA_WORD;
  assign k    = user_mode_q ? key   : cal_key_q;
  assign m    = user_mode_q ? mask  : 16'h0000;
  assign code = user_mode_q ? (cal_force ? cal_code_in : final_code)
                            : (cal_force ? cal_code_in : cal_code_q);

endmodule
