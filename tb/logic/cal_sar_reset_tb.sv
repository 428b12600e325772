`timescale 1ns / 1ps
`default_nettype none

module cal_sar_reset_tb;

  localparam real CLOCK_PERIOD = 100.0;
  localparam int unsigned RUN_CYCLES = 100;
  localparam int unsigned WAKE_RUN_CYCLES = 140;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd_low = 1'bx;
  logic       pd_high = 1'bx;
  real        offset_steps = 5.3;

  logic        checking = 1'b0;
  logic [13:0] unknown = '0;

  // one copy with pd low and one with pd high, both from power-up
  logic [5:0]  code [2];
  logic [1:0]  round, s_in, s_cp, s_fb, s_cn, strobe, done, pd_analog, below;
  logic [13:0] awake_outputs, asleep_outputs;

  cal_sar awake (
    .clk, .rst_n, .pd(pd_low), .below(below[0]), .code(code[0]), .round(round[0]),
    .s_in(s_in[0]), .s_cp(s_cp[0]), .s_fb(s_fb[0]), .s_cn(s_cn[0]),
    .strobe(strobe[0]), .done(done[0]), .pd_analog(pd_analog[0])
  );

  cal_sar asleep (
    .clk, .rst_n, .pd(pd_high), .below(below[1]), .code(code[1]), .round(round[1]),
    .s_in(s_in[1]), .s_cp(s_cp[1]), .s_fb(s_fb[1]), .s_cn(s_cn[1]),
    .strobe(strobe[1]), .done(done[1]), .pd_analog(pd_analog[1])
  );

  loop_model awake_loop (
    .code(code[0]), .round(round[0]), .strobe(strobe[0]), .pd_analog(pd_analog[0]),
    .offset_steps, .below(below[0])
  );

  loop_model asleep_loop (
    .code(code[1]), .round(round[1]), .strobe(strobe[1]), .pd_analog(pd_analog[1]),
    .offset_steps, .below(below[1])
  );

  // Icarus 13 reads any concatenation, and any bit of an array element, as
  // unknown in $isunknown, so the outputs are gathered into plain vectors first
  assign awake_outputs = {code[0], round[0], s_in[0], s_cp[0], s_fb[0], s_cn[0], strobe[0], done[0],
                          pd_analog[0]};
  assign asleep_outputs = {code[1], round[1], s_in[1], s_cp[1], s_fb[1], s_cn[1], strobe[1], done[1],
                           pd_analog[1]};

  always #(CLOCK_PERIOD / 2.0) if (clock_on) clk = !clk;

  // every output bit that is x or z in either copy at any time once rst_n
  // has fallen
  always @(awake_outputs or asleep_outputs or posedge checking) if (checking)
    for (int i = 0; i < $bits(unknown); i++)
      if ($isunknown(awake_outputs[i]) || $isunknown(asleep_outputs[i])) unknown[i] = 1'b1;

  initial begin
    // power-up: registers, rst_n, pd and the latch are unknown, no clock yet
    #20 rst_n = 1'b0;
    #5 pd_low = 1'b0;
    pd_high = 1'b1;
    #5 checking = 1'b1;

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

    // the copy held in power-down wakes and calibrates
    #30 rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #30 pd_high = 1'b0;
    repeat (WAKE_RUN_CYCLES) @(posedge clk);

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

`default_nettype wire
