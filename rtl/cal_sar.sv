`default_nettype none

module cal_sar (
  input  wire logic       clk,
  input  wire logic       rst_n,
  input  wire logic       pd,
  input  wire logic       below,
  output logic      [5:0] code,
  output logic            round,
  output logic            s_in,
  output logic            s_cp,
  output logic            s_fb,
  output logic            s_cn,
  output logic            strobe,
  output logic            done,
  output logic            pd_analog
);

  localparam int unsigned SETTLE_CYCLES = 4;
  localparam int unsigned DECIDE_CYCLES = 5;
  localparam int unsigned BIT_CYCLES = SETTLE_CYCLES + DECIDE_CYCLES + 1;
  localparam int unsigned WAKE_CYCLES = 64;
  localparam logic [3:0] LAST_SETTLE = 4'(SETTLE_CYCLES - 1);
  localparam logic [3:0] STROBE_PHASE = 4'(BIT_CYCLES - 1);
  localparam logic [5:0] WAKE_LAST = 6'(WAKE_CYCLES - 1);
  localparam logic [5:0] MID_SCALE = 6'b100000;

  logic       gated_clk;
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [1:0] pd_sync;
  logic       pd_held;

  logic       busy, busy_next;
  logic       done_next;
  logic [3:0] phase, phase_next;
  logic [5:0] trial, trial_next;
  logic [5:0] code_next;
  logic [5:0] wake_count, wake_count_next;
  logic       pd_analog_next;

  // clock gate
  // the gate closes once the analog is powered down, and pd's fall opens it
  // again without a clock; its latch is then the first synchroniser stage
  clock_gate gate (
    .clk,
    .enable    (!(pd && pd_analog)),
    .gated_clk
  );

  // reset synchroniser
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // power-down synchroniser
  // cleared by the pin's reset, not the synchronised one, so that a pd held
  // high through reset is seen on the same edge as the reset release
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) pd_sync <= 2'b00;
    else        pd_sync <= {pd_sync[0], pd};
  end

  assign pd_held = pd_sync[1];

  // search sequence
  always_comb begin
    busy_next  = busy;
    done_next  = done;
    phase_next = phase;
    trial_next = trial;
    code_next  = code;

    // the analog powers down only on the edge after a search has stopped, and
    // a search owed restarts only after the bias has had time to return
    pd_analog_next  = pd_held && !busy;
    wake_count_next = pd_analog ? WAKE_LAST : wake_count - 6'(wake_count != '0);

    if (pd_held) begin
      if (busy) begin
        busy_next  = 1'b0;
        phase_next = '0;
        trial_next = MID_SCALE;
        code_next  = MID_SCALE;
      end
    end else if (!busy && !done) begin
      if (!pd_analog && wake_count == '0) begin
        busy_next  = 1'b1;
        phase_next = '0;
      end
    end else if (busy) begin
      if (phase == STROBE_PHASE) begin
        // below has settled by the end of the strobe cycle, so it is
        // taken here without a synchroniser
        phase_next = '0;
        code_next  = (code & ~trial) | (below ? trial : '0) | (trial >> 1);
        trial_next = trial >> 1;
        if (trial_next == '0) begin
          busy_next = 1'b0;
          done_next = 1'b1;
        end
      end else begin
        phase_next = phase + 4'd1;
      end
    end
  end

  // state and switch registers
  // each switch line is decoded from the next state into a flop, so that
  // none of them glitches; synthesis may share a flop between equal lines.
  // the reset state is the biased one: with rst_n low and pd high the analog
  // stays powered, so that a calibration right after reset keeps its timing
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      busy       <= 1'b0;
      done       <= 1'b0;
      phase      <= '0;
      trial      <= MID_SCALE;
      code       <= MID_SCALE;
      wake_count <= '0;
      pd_analog  <= 1'b0;
      s_in       <= 1'b1;
      s_cp       <= 1'b0;
      s_fb       <= 1'b1;
      s_cn       <= 1'b0;
      round      <= 1'b1;
      strobe     <= 1'b0;
    end else begin
      busy       <= busy_next;
      done       <= done_next;
      phase      <= phase_next;
      trial      <= trial_next;
      code       <= code_next;
      wake_count <= wake_count_next;
      pd_analog  <= pd_analog_next;
      s_in       <= !busy_next;
      s_cp       <= busy_next;
      round      <= !busy_next;
      s_fb       <= !busy_next || phase_next <= LAST_SETTLE;
      s_cn       <= busy_next && phase_next >= LAST_SETTLE;
      strobe     <= busy_next && phase_next == STROBE_PHASE;
    end
  end

endmodule

`default_nettype wire
