// Latch-based clock gate
module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  logic enable_latched;

  // The latch is open while clk is low, so enable may change anywhere in the high phase
  // without a glitch on gated_clk.
  always_latch
    if (!clk)
      enable_latched <= enable;

  assign gated_clk = clk & enable_latched;

endmodule
