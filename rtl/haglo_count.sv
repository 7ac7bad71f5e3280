// Gated frequency counter
`timescale 1ns / 1ps

module haglo_count #(
  parameter int unsigned LONG_CYC  = 1024,  // band search window, clk_log cycles
  parameter int unsigned SHORT_CYC = 256,   // lock and loss-of-lock window
  parameter int unsigned DRAIN_CYC = 16     // longest wait for the gate's echo
) (
  input  logic        clk_log,
  input  logic        rst_log_n,
  input  logic        clk_cnt,
  input  logic        rst_n,      // raw asynchronous reset, released in the clk_cnt domain
  input  logic        start,      // one clk_log cycle; taken only while idle
  input  logic        long_win,
  output logic        busy,
  output logic        done,       // one clk_log cycle; count and valid hold until the next done
  output logic        valid,      // 0: clk_cnt never answered the gate
  output logic [11:0] count
);

  typedef enum logic [1:0] {IDLE, GATE, DRAIN} phase_t;

  // clk_log side
  phase_t      phase, phase_d;
  logic [10:0] tmr, tmr_d;
  logic        gate, gate_d;
  logic        seen, seen_d;
  logic        done_d, valid_d;
  logic [11:0] count_d;
  logic        echo_l;

  // clk_cnt side
  logic        rst_cnt_n;
  logic        gate_c, gate_q;
  logic [11:0] cnt_c;

  // gate into the clk_cnt domain, echo back
  haglo_reset_sync u_rst_cnt (.clk(clk_cnt), .rst_n(rst_n), .rst_sync_n(rst_cnt_n));
  haglo_sync2 #(.WIDTH(1)) u_sync_gate (.clk(clk_cnt), .rst_n(rst_cnt_n), .d(gate),   .q(gate_c));
  haglo_sync2 #(.WIDTH(1)) u_sync_echo (.clk(clk_log), .rst_n(rst_log_n), .d(gate_q), .q(echo_l));

  // count clk_cnt edges while the gate is open; hold after
  always_ff @(posedge clk_cnt or negedge rst_cnt_n) begin
    if (!rst_cnt_n) begin
      gate_q <= 1'b0;
      cnt_c  <= '0;
    end else begin
      gate_q <= gate_c;
      if (gate_c && !gate_q)
        cnt_c <= 12'd1;
      else if (gate_c && cnt_c != 12'hfff)
        cnt_c <= cnt_c + 12'd1;
    end
  end

  // gate timer and result capture
  always_comb begin
    phase_d = phase;
    tmr_d   = (tmr != '0) ? tmr - 11'd1 : '0;
    gate_d  = gate;
    seen_d  = seen | echo_l;
    done_d  = 1'b0;
    valid_d = valid;
    count_d = count;
    case (phase)
      IDLE: begin
        seen_d = 1'b0;
        if (start) begin
          phase_d = GATE;
          gate_d  = 1'b1;
          tmr_d   = long_win ? 11'(LONG_CYC - 1) : 11'(SHORT_CYC - 1);
        end
      end
      GATE: begin
        if (tmr == '0) begin
          phase_d = DRAIN;
          gate_d  = 1'b0;
          tmr_d   = 11'(DRAIN_CYC);
        end
      end
      DRAIN: begin
        // the held count is stable once the echo has fallen
        if (seen && !echo_l) begin
          phase_d = IDLE;
          done_d  = 1'b1;
          valid_d = 1'b1;
          count_d = cnt_c;
        end else if (tmr == '0) begin
          phase_d = IDLE;
          done_d  = 1'b1;
          valid_d = 1'b0;
          count_d = '0;
        end
      end
      default: phase_d = IDLE;
    endcase
  end

  always_ff @(posedge clk_log or negedge rst_log_n) begin
    if (!rst_log_n) begin
      phase <= IDLE;
      tmr   <= '0;
      gate  <= 1'b0;
      seen  <= 1'b0;
      done  <= 1'b0;
      valid <= 1'b0;
      count <= '0;
    end else begin
      phase <= phase_d;
      tmr   <= tmr_d;
      gate  <= gate_d;
      seen  <= seen_d;
      done  <= done_d;
      valid <= valid_d;
      count <= count_d;
    end
  end

  assign busy = (phase != IDLE) || done;

endmodule
