`timescale 1ns / 1ps
`default_nettype none

module cal_sar_cosim (
  input  wire logic  [2:0] pins_in,
  output logic      [12:0] pins_out
);

  // d_cosim holds every output at zero through the operating point and up to
  // its first time step, so the outputs that are high in reset leave inverted
  // and the spice cell turns them back; the operating point then sees reset
  localparam logic [12:0] HIGH_IN_RESET = 13'b1_00000_1_1_0_1_0_0_0;

  logic [12:0] levels;

  // d_cosim takes the most significant bit of each vector first
  cal_sar sar (
    .clk    (pins_in[2]),
    .rst_n  (pins_in[1]),
    .below  (pins_in[0]),
    .code   (levels[12:7]),
    .round  (levels[6]),
    .s_in   (levels[5]),
    .s_cp   (levels[4]),
    .s_fb   (levels[3]),
    .s_cn   (levels[2]),
    .strobe (levels[1]),
    .done   (levels[0])
  );

  assign pins_out = levels ^ HIGH_IN_RESET;

endmodule

`default_nettype wire
