// =============================================================================
// treslide_ctrl.sv   Period, calibration and read-out control
// =============================================================================
`timescale 1ns / 1ps

module treslide_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        rank,
  input  logic [9:0]  x_in,
  input  logic [8:0]  win,
  output logic [9:0]  xb,
  output logic        pre,
  output logic        rst,
  output logic        cal,
  output logic        boost,
  output logic        half,
  output logic [31:0] trim,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [2:0]  winner,
  output logic        valid,
  output logic        none,
  output logic        fault
);

  localparam logic [2:0] LastPhase    = 3'd4;
  localparam logic [5:0] CalTimeout   = 6'd40;
  localparam logic [3:0] MidCode      = 4'b1000;
  localparam logic [9:0] RowsOff      = 10'b11111_11111;
  localparam logic [9:0] CalibRows    = 10'b11111_00000;

  logic [7:0] columns;
  logic       ref_fired;

  assign columns   = win[7:0];
  assign ref_fired = win[8];

  // Every clock gate is held open while rst_n is low. A simulator that starts
  // with rst_n already low (d_cosim does) sees no falling edge, so the gated
  // registers take their reset on the clock edges instead, as the others do.
  logic resetting;

  assign resetting = !rst_n;

  // ---------------------------------------------------------------------------
  // Period counter
  // ---------------------------------------------------------------------------
  logic [2:0] phase;
  logic       precharge;
  logic       period_end;

  assign period_end = (phase == LastPhase);

  // One cycle of precharge and four of race. pre and rst come straight from
  // this flop rather than from a decode of phase, which could glitch.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= '0;
      precharge <= 1'b1;
    end else begin
      phase     <= period_end ? 3'd0 : phase + 3'd1;
      precharge <= period_end;
    end
  end

  assign pre = precharge;
  assign rst = precharge;

  // ---------------------------------------------------------------------------
  // Calibration request
  // ---------------------------------------------------------------------------
  logic [2:0] start_sync;
  logic       start_seen;
  logic       start_pending;
  logic       idle;
  logic       start_now;

  logic request_clk;

  // The synchroniser, the pending start and boost are clocked until the logic
  // is calibrated. cal_start is ignored from then on, and boost and the pending
  // start are both low by then, so nothing in this group is clocked in normal
  // mode.
  treslide_clock_gate request_gate (
    .clk       (clk),
    .enable    (!cal_done || resetting),
    .gated_clk (request_clk)
  );

  always_ff @(posedge request_clk or negedge rst_n) begin
    if (!rst_n)
      start_sync <= '0;
    else
      start_sync <= {start_sync[1:0], cal_start};
  end

  assign idle       = !cal && !cal_done;
  assign start_seen = idle && start_sync[1] && !start_sync[2];
  assign start_now  = idle && (start_pending || start_seen);

  always_ff @(posedge request_clk or negedge rst_n) begin
    if (!rst_n)
      start_pending <= 1'b0;
    else if (period_end)
      start_pending <= 1'b0;
    else if (start_seen)
      start_pending <= 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Calibration sequencer
  // ---------------------------------------------------------------------------
  logic [7:0][3:0] code;
  logic [7:0][3:0] code_next;
  logic            sar;
  logic            sar_next;
  logic            cal_next;
  logic            cal_done_next;
  logic            cal_fail_next;
  logic [1:0]      trial_bit;
  logic [1:0]      trial_bit_next;
  logic [5:0]      elapsed;
  logic [5:0]      elapsed_next;
  logic            ref_seen;
  logic            ref_seen_next;
  logic [3:0]      trial_mask;
  logic            last_period;
  logic            calibration_step;

  assign trial_mask       = 4'b0001 << trial_bit;
  assign last_period      = (elapsed >= CalTimeout - 6'd1);
  assign calibration_step = period_end && (cal || start_now);

  // Decisions use win as latched at the end of the race. One watchdog counts
  // every calibration period from the start, ready test and search alike, and
  // saturates, so a reference that stops firing part way still fails the
  // calibration within the 40 periods allowed. The race of the 40th period is
  // decided before the watchdog acts, so a search that ends in it completes.
  always_comb begin
    code_next      = code;
    sar_next       = sar;
    cal_next       = cal;
    cal_done_next  = cal_done;
    cal_fail_next  = cal_fail;
    trial_bit_next = trial_bit;
    elapsed_next   = elapsed;
    ref_seen_next  = ref_seen;

    if (cal && !last_period)
      elapsed_next = elapsed + 6'd1;

    if (start_now) begin
      // start
      code_next      = {8{MidCode}};
      sar_next       = 1'b0;
      cal_next       = 1'b1;
      cal_fail_next  = 1'b0;
      trial_bit_next = 2'd3;
      elapsed_next   = '0;
      ref_seen_next  = 1'b0;
    end else if (cal && !sar) begin
      // ready test
      ref_seen_next = ref_fired;
      if (ref_fired && ref_seen)
        sar_next = 1'b1;
    end else if (cal && ref_fired) begin
      // successive approximation
      for (int column = 0; column < 8; column++) begin
        code_next[column] = (code[column] & ~trial_mask) | (trial_mask >> 1);
        if (!columns[column])
          code_next[column] = code_next[column] | trial_mask;
      end
      trial_bit_next = trial_bit - 2'd1;
      if (trial_bit == 2'd0) begin
        sar_next      = 1'b0;
        cal_next      = 1'b0;
        cal_done_next = 1'b1;
      end
    end
    // a search race without the reference is repeated

    // watchdog
    if (cal && cal_next && last_period) begin
      code_next     = {8{MidCode}};
      sar_next      = 1'b0;
      cal_next      = 1'b0;
      cal_fail_next = 1'b1;
    end
  end

  logic calibration_clk;

  treslide_clock_gate calibration_gate (
    .clk       (clk),
    .enable    (calibration_step || resetting),
    .gated_clk (calibration_clk)
  );

  always_ff @(posedge calibration_clk or negedge rst_n) begin
    if (!rst_n) begin
      code      <= {8{MidCode}};
      sar       <= 1'b0;
      cal       <= 1'b0;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
      trial_bit <= 2'd3;
      elapsed   <= '0;
      ref_seen  <= 1'b0;
    end else begin
      code      <= code_next;
      sar       <= sar_next;
      cal       <= cal_next;
      cal_done  <= cal_done_next;
      cal_fail  <= cal_fail_next;
      trial_bit <= trial_bit_next;
      elapsed   <= elapsed_next;
      ref_seen  <= ref_seen_next;
    end
  end

  // rows and half unit
  logic period_clk;

  treslide_clock_gate period_gate (
    .clk       (clk),
    .enable    (period_end || resetting),
    .gated_clk (period_clk)
  );

  always_ff @(posedge period_clk or negedge rst_n) begin
    if (!rst_n) begin
      xb   <= RowsOff;
      half <= 1'b0;
    end else begin
      xb   <= cal_next ? CalibRows : (cal_done_next ? ~x_in : RowsOff);
      half <= cal_done_next && !rank;
    end
  end

  // Raise boost on the edge that starts calibration and drop it one cycle
  // later. It is the only output that changes outside a period start.
  always_ff @(posedge request_clk or negedge rst_n) begin
    if (!rst_n)
      boost <= 1'b0;
    else if (boost)
      boost <= 1'b0;
    else if (period_end && start_now)
      boost <= 1'b1;
  end

  // trim pins, MSB first
  for (genvar column = 0; column < 8; column++) begin : g_trim
    assign trim[4 * column +: 4] = {code[column][0], code[column][1],
                                    code[column][2], code[column][3]};
  end

  // ---------------------------------------------------------------------------
  // Race read-out
  // ---------------------------------------------------------------------------
  logic       single;
  logic [2:0] fired_index;

  assign single  = (columns != 8'd0) && ((columns & (columns - 8'd1)) == 8'd0);

  always_comb begin
    fired_index = '0;
    for (int column = 0; column < 8; column++)
      if (columns[column])
        fired_index = 3'(column);
  end

  // Only a period that ran in normal mode is read out. none needs the
  // reference to have fired, so a race in which nothing tripped (a dead bias
  // or ramp) is a fault, not an empty input.
  logic readout_clk;
  logic dead_race;
  logic code_at_end;

  treslide_clock_gate readout_gate (
    .clk       (clk),
    .enable    ((period_end && cal_done) || resetting),
    .gated_clk (readout_clk)
  );

  // cal_done is tested again here because the gate is open during reset. A
  // release of rst_n on a clock edge must leave the read-out at its reset value.
  always_ff @(posedge readout_clk or negedge rst_n) begin
    if (!rst_n) begin
      valid     <= 1'b0;
      none      <= 1'b0;
      dead_race <= 1'b0;
      winner    <= '0;
    end else if (cal_done) begin
      valid     <= single && !ref_fired;
      none      <= ref_fired && (columns == 8'd0);
      dead_race <= !ref_fired && (columns == 8'd0);
      if (single && !ref_fired)
        winner <= fired_index;
    end
  end

  // A healthy column ends calibration well inside the trim range. A code at
  // either end means one that always or never fired in the search.
  always_comb begin
    code_at_end = 1'b0;
    for (int column = 0; column < 8; column++)
      if (code[column] == 4'b0000 || code[column] == 4'b1111)
        code_at_end = 1'b1;
  end

  assign fault = dead_race || (cal_done && code_at_end);

endmodule
