`timescale 1ns / 1ps
`default_nettype none

module loop_model #(
  parameter real RESOLVE_NS = 20.0
) (
  input  wire logic [5:0] code,
  input  wire logic       round,
  input  wire logic       strobe,
  input  var  real        offset_steps,
  output logic            below
);

  // output offset in trim steps: each code step raises the output by one,
  // and the rounding cell lowers it by half while it steers into out1
  function automatic real residual(input logic [5:0] trim, input logic rounding, input real offset);
    return real'(trim) - 32.0 - (rounding ? 0.0 : 0.5) + offset;
  endfunction

  // the latch state is unknown from power-up to its first strobe
  initial below = 1'bx;

  // tracks while strobed, then holds
  always @(strobe or code or round or offset_steps)
    if (strobe === 1'b1)
      below <= #(RESOLVE_NS) residual(code, round, offset_steps) < 0.0;

endmodule

`default_nettype wire
