`timescale 1ns / 1ps
`default_nettype none

module cal_sar_cosim (
  input  wire logic  [3:0] pins_in,
  output logic      [13:0] pins_out
);

  // d_cosim holds every output at zero through the operating point and up to
  // its first time step, so the outputs that are high in reset leave inverted
  // and the spice cell turns them back; the operating point then sees reset
  localparam logic [13:0] HIGH_IN_RESET = 14'b1_00000_1_1_0_1_0_0_0_0;

  logic [13:0] levels;
  int unsigned clocks_done;

  // d_cosim takes the most significant bit of each vector first
  cal_sar sar (
    .clk       (pins_in[3]),
    .rst_n     (pins_in[2]),
    .pd        (pins_in[1]),
    .below     (pins_in[0]),
    .code      (levels[13:8]),
    .round     (levels[7]),
    .s_in      (levels[6]),
    .s_cp      (levels[5]),
    .s_fb      (levels[4]),
    .s_cn      (levels[3]),
    .strobe    (levels[2]),
    .done      (levels[1]),
    .pd_analog (levels[0])
  );

  assign pins_out = levels ^ HIGH_IN_RESET;

  // progress in the simulation log: each decision as it is taken, then the
  // kept code; flushed at once, because ngspice's output to a file is buffered
  always_ff @(posedge pins_in[3]) begin
    if (sar.strobe) begin
      $display("cal_sar: trial %b, below %0d", sar.trial, pins_in[0]);
      $fflush;
    end
    if (sar.pd_analog_next && !sar.pd_analog) begin
      $display("cal_sar: analog power-down on");
      $fflush;
    end
    if (!sar.pd_analog_next && sar.pd_analog) begin
      $display("cal_sar: analog power-down off");
      $fflush;
    end
    if (sar.done_next && !sar.done) begin
      $display("cal_sar: done, code %0d", sar.code_next);
      $fflush;
    end
    if (!sar.done) begin
      clocks_done <= 0;
    end else begin
      clocks_done <= clocks_done + 1;
      if (clocks_done % 100 == 99) begin
        $display("cal_sar: %0d clocks after done", clocks_done + 1);
        $fflush;
      end
    end
  end

endmodule

`default_nettype wire
