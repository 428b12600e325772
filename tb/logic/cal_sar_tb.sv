`timescale 1ns / 1ps
`default_nettype none

module cal_sar_tb;

  localparam real CLOCK_PERIOD = 100.0;
  localparam int unsigned BITS = 6;
  localparam int unsigned SETTLE_CYCLES = 4;
  localparam int unsigned DECIDE_CYCLES = 5;
  localparam int unsigned DONE_LIMIT = 63;
  localparam int unsigned HOLD_CYCLES = 20;
  localparam int unsigned SEARCH_TIMEOUT = 100;
  localparam logic [5:0] MID_SCALE = 6'd32;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       below;
  logic [5:0] code;
  logic       round, s_in, s_cp, s_fb, s_cn, strobe, done;
  logic [12:0] outputs;
  real        offset_steps = 0.0;

  int failures = 0;
  int searches = 0;
  int unsigned latest_done_edge = 0;

  cal_sar dut (
    .clk, .rst_n, .below, .code, .round,
    .s_in, .s_cp, .s_fb, .s_cn, .strobe, .done
  );

  loop_model loop (.code, .round, .strobe, .offset_steps, .below);

  // Icarus 13 reads any concatenation as unknown in $isunknown, so the
  // outputs are gathered into one vector first
  assign outputs = {code, round, s_in, s_cp, s_fb, s_cn, strobe, done};

  always #(CLOCK_PERIOD / 2.0) clk = !clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL at %t, offset %0.3f: %s", $time, offset_steps, message);
  endtask

  function automatic bit in_reset_state();
    return code == MID_SCALE && round && s_in && !s_cp && s_fb && !s_cn && !strobe && !done;
  endfunction

  // clock edges since reset release
  int unsigned edges = 0;

  always @(negedge rst_n) edges = 0;
  always @(posedge clk) if (rst_n === 1'b1) edges++;

  // sequence checks, one sample in the middle of each cycle
  int unsigned strobes, settle_cycles, open_cycles;
  logic        previous_s_fb, previous_s_cn, previous_done;
  logic [5:0]  kept_code;

  always @(negedge rst_n) begin
    strobes = 0;
    settle_cycles = 0;
    open_cycles = 0;
    previous_s_fb = 1'b1;
    previous_s_cn = 1'b0;
    previous_done = 1'b0;
  end

  always @(negedge clk) if (rst_n === 1'b1 && edges > 0) begin
    if ($isunknown(outputs))
      fail("unknown output");
    if (s_in && s_cp)
      fail("S_in and S_cp closed together");
    if (!s_fb && !s_cn)
      fail("inn left floating");

    // make-before-break into decide
    if (previous_s_fb && !s_fb) begin
      if (!previous_s_cn)
        fail("S_fb opened on the edge that closed S_cn");
      if (settle_cycles != SETTLE_CYCLES)
        fail($sformatf("%0d settle cycles before decide", settle_cycles));
    end
    settle_cycles = (s_cp && s_fb) ? settle_cycles + 1 : 0;

    if (strobe) begin
      strobes++;
      if (s_fb || !s_cn || !s_cp || done)
        fail("strobe outside the decide window");
      if (open_cycles != DECIDE_CYCLES)
        fail($sformatf("strobe after %0d decide cycles", open_cycles));
    end
    open_cycles = s_fb ? 0 : (strobe ? open_cycles : open_cycles + 1);

    if (s_cp && (s_in || round || done))
      fail("column or rounding cell in normal position during the search");
    if (!s_cp && !done && !in_reset_state())
      fail("outputs left the reset state before the search");

    if (done && !previous_done) begin
      kept_code = code;
      if (edges > latest_done_edge)
        latest_done_edge = edges;
      if (edges > DONE_LIMIT)
        fail($sformatf("done on clock edge %0d after reset release", edges));
      if (strobes != BITS)
        fail($sformatf("%0d strobes in the search", strobes));
    end
    if (previous_done && !done)
      fail("done fell without a reset");
    if (done && (strobe || s_cp || s_cn || !s_in || !s_fb || !round || code != kept_code))
      fail("outputs left the normal state after done");

    previous_s_fb = s_fb;
    previous_s_cn = s_cn;
    previous_done = done;
  end

  // nearest code to the offset, either one on a half-step tie
  function automatic bit nearest(input logic [5:0] kept, input real offset);
    real target;
    target = 32.0 - offset;
    if (target < 0.0) target = 0.0;
    if (target > 63.0) target = 63.0;
    return (real'(kept) - target <= 0.5) && (target - real'(kept) <= 0.5);
  endfunction

  task automatic release_reset(input real offset, input real phase);
    offset_steps = offset;
    @(posedge clk);
    #(phase) rst_n = 1'b1;
  endtask

  task automatic assert_reset();
    rst_n = 1'b0;
    #1;
    if (!in_reset_state())
      fail("outputs not in the reset state right after rst_n fell");
  endtask

  task automatic finish_search();
    int unsigned waited;
    waited = 0;
    while (done !== 1'b1 && waited < SEARCH_TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    searches++;
    if (done !== 1'b1) begin
      fail("no done");
    end else begin
      if (!nearest(code, offset_steps))
        fail($sformatf("kept code %0d is not the nearest", code));
      repeat (HOLD_CYCLES) @(negedge clk);
    end
  endtask

  task automatic search(input real offset, input real phase = 30.0);
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset(offset, phase);
    finish_search();
  endtask

  task automatic interrupted_search(input real first, input int unsigned cycles, input real second);
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset(first, 30.0);
    repeat (cycles) @(posedge clk);
    #(0.3 * CLOCK_PERIOD);
    assert_reset();
    repeat (3) begin
      @(negedge clk);
      if (!in_reset_state())
        fail("outputs left the reset state with rst_n low");
    end
    release_reset(second, 60.0);
    finish_search();
  endtask

  real cases [$] = '{
    0.0, 0.3, -0.3, 0.7, -0.7, 0.49, 0.51, -0.49, -0.51, 0.5, -0.5, 1.5, -1.5,
    15.5, -15.5, 30.4, 31.4, 31.5, 31.6, 32.0, 32.5, 40.0,
    -30.4, -30.5, -30.6, -31.0, -31.5, -40.0
  };

  initial begin
    $timeformat(-9, 1, " ns", 12);
    #10;

    foreach (cases[i])
      search(cases[i]);

    for (int step = -140; step <= 140; step++)
      search(0.25 * step);

    // release late in the cycle
    search(-7.6, 80.0);
    search(2.3, 99.0);

    // reset in the middle of a search, on a strobe, on the last decision and after done
    interrupted_search(20.0, 5, -20.0);
    interrupted_search(-12.3, 12, 12.3);
    interrupted_search(8.7, 30, -0.3);
    interrupted_search(-25.2, 62, 25.2);
    interrupted_search(3.0, 90, -3.0);

    $display("searches = %0d", searches);
    $display("latest_done_edge = %0d", latest_done_edge);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(CLOCK_PERIOD * 100000);
    $display("error: watchdog stopped the bench");
    $fatal(1);
  end

endmodule

`default_nettype wire
