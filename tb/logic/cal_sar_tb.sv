`timescale 1ns / 1ps
`default_nettype none

module cal_sar_tb;

  localparam real CLOCK_PERIOD = 100.0;
  localparam int unsigned BITS = 6;
  localparam int unsigned SETTLE_CYCLES = 4;
  localparam int unsigned DECIDE_CYCLES = 5;
  localparam int unsigned SEARCH_CYCLES = BITS * (SETTLE_CYCLES + DECIDE_CYCLES + 1);
  localparam int unsigned DONE_LIMIT = 63;
  localparam int unsigned WAKE_CYCLES = 64;
  localparam int unsigned SLEEP_LIMIT = 4;
  localparam int unsigned WAKE_LIMIT = 3;
  localparam int unsigned HOLD_CYCLES = 20;
  localparam int unsigned SEARCH_TIMEOUT = 100;
  localparam int unsigned RESTART_TIMEOUT = 200;
  localparam logic [5:0] MID_SCALE = 6'd32;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       pd = 1'b0;
  logic       below;
  logic [5:0] code;
  logic       round, s_in, s_cp, s_fb, s_cn, strobe, done, pd_analog;
  logic [13:0] outputs;
  real        offset_steps = 0.0;

  int failures = 0;
  int searches = 0;
  int unsigned latest_done_edge = 0;

  cal_sar dut (
    .clk, .rst_n, .pd, .below, .code, .round,
    .s_in, .s_cp, .s_fb, .s_cn, .strobe, .done, .pd_analog
  );

  loop_model loop (.code, .round, .strobe, .pd_analog, .offset_steps, .below);

  // Icarus 13 reads any concatenation as unknown in $isunknown, so the
  // outputs are gathered into one vector first
  assign outputs = {code, round, s_in, s_cp, s_fb, s_cn, strobe, done, pd_analog};

  always #(CLOCK_PERIOD / 2.0) clk = !clk;

  task automatic fail(input string message);
    failures++;
    if (failures <= 40)
      $display("FAIL at %t, offset %0.3f: %s", $time, offset_steps, message);
  endtask

  function automatic bit normal_state();
    return round && s_in && !s_cp && s_fb && !s_cn && !strobe;
  endfunction

  function automatic bit in_reset_state();
    return normal_state() && code == MID_SCALE && !done && !pd_analog;
  endfunction

  // clock edges since reset release, and whether pd has risen since
  int unsigned edges = 0;
  bit          pd_seen = 1'b0;

  always @(negedge rst_n) begin
    edges = 0;
    pd_seen = (pd !== 1'b0);
  end
  always @(posedge clk) if (rst_n === 1'b1) edges++;
  always @(posedge pd) pd_seen = 1'b1;

  // sequence checks, one sample in the middle of each cycle
  int unsigned strobes, settle_cycles, open_cycles, start_edge;
  logic        previous_s_fb, previous_s_cn, previous_s_cp, previous_done, previous_pd_analog;
  logic [5:0]  kept_code;

  always @(negedge rst_n) begin
    strobes = 0;
    settle_cycles = 0;
    open_cycles = 0;
    start_edge = 0;
    previous_s_fb = 1'b1;
    previous_s_cn = 1'b0;
    previous_s_cp = 1'b0;
    previous_done = 1'b0;
    previous_pd_analog = 1'b0;
  end

  always @(negedge clk) if (rst_n === 1'b1 && edges > 0) begin
    if ($isunknown(outputs))
      fail("unknown output");
    if (s_in && s_cp)
      fail("S_in and S_cp closed together");
    if (!s_fb && !s_cn)
      fail("inn left floating");

    if (s_cp && !previous_s_cp) begin
      strobes = 0;
      start_edge = edges;
    end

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
    if (!s_cp && !done && !(normal_state() && code == MID_SCALE))
      fail("outputs left the reset state before the search");

    // power-down only once the search has stopped
    if (pd_analog && !normal_state())
      fail("outputs left the normal state in power-down");
    if (pd_analog && !previous_pd_analog && previous_s_cp)
      fail("analog powered down on the edge that stopped the search");

    if (done && !previous_done) begin
      kept_code = code;
      if (!pd_seen) begin
        if (edges > latest_done_edge)
          latest_done_edge = edges;
        if (edges > DONE_LIMIT)
          fail($sformatf("done on clock edge %0d after reset release", edges));
      end
      if (edges - start_edge != SEARCH_CYCLES)
        fail($sformatf("done %0d clock edges after the search started", edges - start_edge));
      if (strobes != BITS)
        fail($sformatf("%0d strobes in the search", strobes));
    end
    if (previous_done && !done)
      fail("done fell without a reset");
    if (done && (!normal_state() || code != kept_code))
      fail("outputs left the normal state after done");

    previous_s_fb = s_fb;
    previous_s_cn = s_cn;
    previous_s_cp = s_cp;
    previous_done = done;
    previous_pd_analog = pd_analog;
  end

  // power-down checks
  // pd_edges counts clock edges since pd moved or reset was released, and
  // wake_edges those since pd_analog fell; the clock behind the gate must
  // stay still from pd_analog's rise until pd falls, and run again on the
  // first edge after that
  int unsigned pd_edges = 0;
  int unsigned wake_edges = 0;
  int unsigned power_downs = 0;
  int unsigned restarts = 0;
  int unsigned restart_delay_min = '1;
  int unsigned restart_delay_max = 0;
  int unsigned asleep_gated_edges = 0;
  int unsigned wakes_after_done = 0;
  bit          asleep = 1'b0;
  bit          waking = 1'b0;
  bit          restart_owed = 1'b0;

  always @(pd or posedge rst_n) pd_edges = 0;
  always @(posedge clk) begin
    pd_edges++;
    wake_edges++;
  end

  always @(posedge pd_analog) if (rst_n === 1'b1) begin
    if (pd_edges > SLEEP_LIMIT)
      fail($sformatf("analog powered down %0d clock edges after pd rose", pd_edges));
    asleep = (pd === 1'b1);
  end

  always @(negedge pd_analog) begin
    asleep = 1'b0;
    if (rst_n === 1'b1) begin
      if (pd_edges > WAKE_LIMIT)
        fail($sformatf("analog powered up %0d clock edges after pd fell", pd_edges));
      wake_edges = 0;
      restart_owed = !done;
      if (done)
        wakes_after_done++;
    end
  end

  always @(negedge rst_n) restart_owed = 1'b0;

  always @(posedge s_cp) if (rst_n === 1'b1 && restart_owed) begin
    restart_owed = 1'b0;
    restarts++;
    if (wake_edges < restart_delay_min) restart_delay_min = wake_edges;
    if (wake_edges > restart_delay_max) restart_delay_max = wake_edges;
    if (wake_edges != WAKE_CYCLES)
      fail($sformatf("search restarted %0d clock edges after pd_analog fell", wake_edges));
  end

  always @(posedge dut.gated_clk) if (asleep) begin
    asleep_gated_edges++;
    fail("clock behind the gate ran in power-down");
  end

  always @(negedge pd) if (asleep) begin
    asleep = 1'b0;
    waking = 1'b1;
  end

  always @(posedge clk) if (waking) begin
    waking = 1'b0;
    #1;
    if (dut.gated_clk !== 1'b1)
      fail("clock behind the gate missed the first edge after pd fell");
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

  task automatic finish_search(input int unsigned timeout = SEARCH_TIMEOUT);
    int unsigned waited;
    waited = 0;
    while (done !== 1'b1 && waited < timeout) begin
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

  // pd held for some cycles, then the wake: the search goes on to done, or
  // restarts, or a search already done keeps its code and starts no other
  task automatic sleep(input int unsigned cycles, input real wake_phase);
    logic       was_done;
    logic [5:0] was_code;
    power_downs++;
    repeat (SLEEP_LIMIT + 1) @(posedge clk);
    #1;
    if (pd_analog !== 1'b1)
      fail("no analog power-down");
    was_done = done;
    was_code = code;
    repeat (cycles) @(posedge clk);
    if (done !== was_done || (was_done && code !== was_code))
      fail("done or the kept code moved in power-down");
    #(wake_phase) pd = 1'b0;
    repeat (WAKE_LIMIT + 1) @(posedge clk);
    #1;
    if (pd_analog !== 1'b0)
      fail("analog still powered down after the wake");
    if (was_done) begin
      repeat (WAKE_CYCLES + HOLD_CYCLES) @(negedge clk);
      if (done !== 1'b1 || code !== was_code)
        fail("the wake after done lost the code");
    end
  endtask

  task automatic power_down_search(input real offset, input int unsigned cycles, input real pd_phase,
                                   input int unsigned sleep_cycles = 20, input real wake_phase = 70.0);
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset(offset, 30.0);
    repeat (cycles) @(posedge clk);
    #(pd_phase) pd = 1'b1;
    sleep(sleep_cycles, wake_phase);
    finish_search(RESTART_TIMEOUT);
  endtask

  // pd raised with rst_n low, and the reset released in power-down
  task automatic reset_in_power_down(input real offset, input int unsigned sleep_cycles);
    assert_reset();
    #(0.2 * CLOCK_PERIOD) pd = 1'b1;
    repeat (3) begin
      @(negedge clk);
      if (!in_reset_state())
        fail("outputs left the reset state with rst_n low and pd high");
    end
    release_reset(offset, 30.0);
    sleep(sleep_cycles, 20.0);
    if (s_cp || done)
      fail("a search ran in power-down");
    finish_search(RESTART_TIMEOUT);
  endtask

  // rst_n pulled low in power-down, with the clock stopped: the reset state
  // is biased, and pd still high at the release powers the analog down again
  task automatic reset_while_asleep(input real offset, input int unsigned cycles);
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset(offset, 30.0);
    repeat (cycles) @(posedge clk);
    #(0.4 * CLOCK_PERIOD) pd = 1'b1;
    repeat (SLEEP_LIMIT + 10) @(posedge clk);
    #(0.3 * CLOCK_PERIOD);
    assert_reset();
    repeat (3) begin
      @(negedge clk);
      if (!in_reset_state())
        fail("outputs left the reset state after rst_n fell in power-down");
    end
    release_reset(offset, 30.0);
    sleep(15, 40.0);
    finish_search(RESTART_TIMEOUT);
  endtask

  // a pulse on pd across one or two clock edges
  task automatic pd_pulse(input real offset, input int unsigned cycles, input real width);
    assert_reset();
    repeat (2) @(posedge clk);
    release_reset(offset, 30.0);
    repeat (cycles) @(posedge clk);
    #(0.2 * CLOCK_PERIOD) pd = 1'b1;
    #(width) pd = 1'b0;
    finish_search(RESTART_TIMEOUT);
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

    // pd on every cycle from the reset release to past done, so at every
    // phase of every bit and around the last strobe, early and late in the cycle
    for (int cycle = 0; cycle <= 70; cycle++) begin
      power_down_search(13.7 - 0.4 * cycle, cycle, 30.0);
      power_down_search(-9.2 + 0.3 * cycle, cycle, 85.0, 7, 10.0);
    end

    // a long power-down, and one that ends right after the analog went down
    power_down_search(4.6, 25, 50.0, 300, 45.0);
    power_down_search(-4.6, 40, 50.0, 0, 5.0);

    // reset released in power-down
    reset_in_power_down(6.4, 10);
    reset_in_power_down(-17.3, 100);
    reset_while_asleep(10.2, 30);
    reset_while_asleep(-2.7, 80);

    // pd pulses shorter than the synchroniser
    pd_pulse(7.1, 20, 1.0 * CLOCK_PERIOD);
    pd_pulse(-7.1, 33, 2.0 * CLOCK_PERIOD);

    $display("searches = %0d", searches);
    $display("latest_done_edge = %0d", latest_done_edge);
    $display("power_downs = %0d", power_downs);
    $display("wakes_after_done = %0d", wakes_after_done);
    $display("restarts = %0d", restarts);
    $display("restart_delay_min = %0d", restarts > 0 ? restart_delay_min : 0);
    $display("restart_delay_max = %0d", restart_delay_max);
    $display("asleep_gated_edges = %0d", asleep_gated_edges);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(CLOCK_PERIOD * 200000);
    $display("error: watchdog stopped the bench");
    $fatal(1);
  end

endmodule

`default_nettype wire
