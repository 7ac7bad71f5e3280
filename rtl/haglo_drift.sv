// Fine-bank drift tracking
`timescale 1ns / 1ps

module haglo_drift (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,    // LOCKED with tracking on
  input  logic       lo_s,      // vtune below V_lo: the loop asks for more frequency
  input  logic       hi_s,      // vtune above V_hi: the loop asks for less frequency
  input  logic [3:0] fine,      // units in
  input  logic [7:0] spacing,   // least time between steps, in 64 clk_log cycles
  output logic       step_out,  // take a unit out (raises f)
  output logic       step_in,   // put a unit in (lowers f)
  output logic       exhaust,   // a step asked beyond code 0 or 15
  output logic       busy       // a step's spacing still counting
);

  logic [5:0]  pre, pre_d;
  logic [7:0]  hold, hold_d;
  logic        want_out, want_in;

  assign want_out = enable && lo_s && !hi_s;
  assign want_in  = enable && hi_s && !lo_s;
  assign busy     = (hold != '0);

  always_comb begin
    step_out = 1'b0;
    step_in  = 1'b0;
    exhaust  = 1'b0;
    pre_d    = pre + 6'd1;
    hold_d   = hold;
    // spacing count runs in every state, so a step before standby still spaces the next
    if (hold != '0 && pre == 6'd63)
      hold_d = hold - 8'd1;
    if (hold == '0) begin
      if (want_out) begin
        if (fine == 4'd0) exhaust = 1'b1;
        else              step_out = 1'b1;
      end else if (want_in) begin
        if (fine == 4'd15) exhaust = 1'b1;
        else               step_in = 1'b1;
      end
      if (step_out || step_in) begin
        hold_d = spacing;
        pre_d  = '0;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre  <= '0;
      hold <= '0;
    end else begin
      pre  <= pre_d;
      hold <= hold_d;
    end
  end

endmodule
