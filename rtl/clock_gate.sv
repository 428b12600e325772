`default_nettype none

module clock_gate (
  input  wire logic clk,
  input  wire logic enable,
  output logic      gated_clk
);

`ifdef SYNTHESIS

  sg13g2_lgcp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

`else

  // same function as the kit's latch-based gate, for Icarus and Verilator
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk && enable_latched;

`endif

endmodule

`default_nettype wire
