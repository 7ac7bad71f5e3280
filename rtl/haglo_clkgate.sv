// Clock gate: a latch open while the clock is low, and an AND
`timescale 1ns / 1ps

module haglo_clkgate (
  input  logic clk,
  input  logic en,    // from registers on clk's rising edge; settles inside the cycle
  output logic gclk
);

  logic en_l;

  // the latch holds en through the high phase, so gclk has whole pulses only; no reset of its
  // own: it copies en in every low phase, and en comes from reset registers
  always_latch begin
    if (!clk) en_l = en;
  end

  assign gclk = clk & en_l;

endmodule
