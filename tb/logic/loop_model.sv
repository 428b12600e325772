`timescale 1ns / 1ps
`default_nettype none

module loop_model #(
  parameter real RESOLVE_NS = 20.0,
  parameter real BIAS_NS = 1500.0
) (
  input  wire logic [5:0] code,
  input  wire logic       round,
  input  wire logic       strobe,
  input  wire logic       pd_analog,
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

  // bias
  // the latch is unbiased in power-down and for BIAS_NS after it, and any
  // decision that it gives then is unknown
  logic    powered_down = 1'b0;
  realtime biased_at = 0.0;

  always @(pd_analog) begin
    if (pd_analog === 1'b1) begin
      powered_down = 1'b1;
      below <= 1'bx;
    end else if (powered_down && pd_analog === 1'b0) begin
      powered_down = 1'b0;
      biased_at = $realtime + BIAS_NS;
    end
  end

  // tracks while strobed, then holds
  always @(strobe or code or round or offset_steps)
    if (strobe === 1'b1) begin
      if (pd_analog !== 1'b0 || $realtime < biased_at)
        below <= #(RESOLVE_NS) 1'bx;
      else
        below <= #(RESOLVE_NS) residual(code, round, offset_steps) < 0.0;
    end

endmodule

`default_nettype wire
