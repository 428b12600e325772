`timescale 1ns / 1ps
`default_nettype none

module cal_sar_reset_tb;

  localparam real CLOCK_PERIOD = 100.0;
  localparam int unsigned RUN_CYCLES = 100;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       below;
  logic [5:0] code;
  logic       round, s_in, s_cp, s_fb, s_cn, strobe, done;
  logic [12:0] outputs;
  real        offset_steps = 5.3;

  logic        checking = 1'b0;
  logic [12:0] unknown = '0;

  cal_sar dut (
    .clk, .rst_n, .below, .code, .round,
    .s_in, .s_cp, .s_fb, .s_cn, .strobe, .done
  );

  loop_model loop (.code, .round, .strobe, .offset_steps, .below);

  // Icarus 13 reads any concatenation as unknown in $isunknown, so the
  // outputs are gathered into one vector first
  assign outputs = {code, round, s_in, s_cp, s_fb, s_cn, strobe, done};

  always #(CLOCK_PERIOD / 2.0) if (clock_on) clk = !clk;

  // every output bit that is x or z at any time once rst_n has fallen
  always @(outputs or posedge checking) if (checking)
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  initial begin
    // power-up: registers, rst_n and the latch are unknown, no clock yet
    #20 rst_n = 1'b0;
    #10 checking = 1'b1;

    // reset alone must clear the outputs, then a clock runs under it
    #50 clock_on = 1'b1;
    repeat (4) @(posedge clk);
    #30 rst_n = 1'b1;

    repeat (RUN_CYCLES) @(posedge clk);

    // reset after done, then in the middle of a search
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b1;
    repeat (30) @(posedge clk);
    #30 rst_n = 1'b0;
    repeat (2) @(posedge clk);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

`default_nettype wire
