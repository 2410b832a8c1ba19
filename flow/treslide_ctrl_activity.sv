// =============================================================================
// treslide_ctrl_activity.sv   Normal read-out workload for the power report
// =============================================================================
`timescale 1ns / 1ps

module treslide_ctrl_activity;

  localparam time ClockPeriod  = 2000;
  localparam int  Phases       = 5;
  localparam int  Periods      = 40;
  localparam int  SetupPeriods = 60;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        rank = 1'b0;
  logic [9:0]  x_in = '0;
  logic [8:0]  win = '0;
  logic [9:0]  xb;
  logic        pre;
  logic        rst;
  logic        cal;
  logic        boost;
  logic        half;
  logic [31:0] trim;
  logic        cal_done;
  logic        cal_fail;
  logic [2:0]  winner;
  logic        valid;
  logic        none;
  logic        fault;

  treslide_ctrl dut (.*);

  always #(ClockPeriod / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Column model
  // ---------------------------------------------------------------------------
  // In calibration column c fires against the reference when its offset plus
  // its trim code exceeds mid-code. In normal mode one column fires each race.
  int offset [8] = '{0, 3, -2, 5, -4, 1, -3, 2};

  logic [15:0] lfsr = 16'hace1;
  logic [8:0]  outcome;
  int          race_cycle = 0;

  function automatic logic [8:0] calibration_race(input logic [31:0] pins);
    logic [8:0] fired;
    fired[8] = 1'b1;
    for (int column = 0; column < 8; column++)
      fired[column] = offset[column]
                      + int'({pins[4 * column], pins[4 * column + 1],
                              pins[4 * column + 2], pins[4 * column + 3]}) > 8;
    return fired;
  endfunction

  // Inputs move half a cycle away from the clock edges. The latches clear in
  // precharge, and the winner sets its latch in the second cycle of the race.
  always @(negedge clk) begin
    if (pre) begin
      race_cycle <= 0;
      win        <= '0;
    end else begin
      race_cycle <= race_cycle + 1;
      if (race_cycle == 1)
        win <= cal ? calibration_race(trim) : outcome;
    end
  end

  always @(posedge pre) begin
    lfsr    <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    outcome <= 9'b1 << lfsr[2:0];
    x_in    <= lfsr[13:4];
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------
  int decisions = 0;
  int valid_reads = 0;

  initial begin
    string vcd_file;

    if (!$value$plusargs("vcd=%s", vcd_file))
      $fatal(1, "activity: no +vcd=FILE given");

    #(3.5 * ClockPeriod);
    rst_n = 1'b1;
    #(4 * ClockPeriod);
    cal_start = 1'b1;
    #(2 * ClockPeriod);
    cal_start = 1'b0;

    fork
      wait (cal_done);
      #(SetupPeriods * Phases * ClockPeriod);
    join_any
    if (!cal_done || cal_fail)
      $fatal(1, "activity: calibration did not finish");

    // one period to settle, then the recorded window from a period start
    repeat (2) @(posedge pre);
    $dumpfile(vcd_file);
    $dumpvars(0, dut);

    repeat (Periods) begin
      @(posedge pre);
      decisions++;
      #1;
      if (valid && !none && !fault)
        valid_reads++;
    end
    $dumpflush;

    if (valid_reads != decisions)
      $fatal(1, "activity: %0d valid reads in %0d decisions", valid_reads, decisions);
    $display("activity: %0d decisions in %0d periods, window %0d to %0d ns",
             decisions, Periods, $time - Periods * Phases * ClockPeriod - 1, $time - 1);
    $finish(0);
  end

endmodule
