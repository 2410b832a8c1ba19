// =============================================================================
// treslide_ctrl_tb.sv   Smoke testbench for treslide_ctrl
// =============================================================================
`timescale 1ns / 1ps

module treslide_ctrl_tb;

  localparam time        ClockPeriod = 2000;
  localparam int         Phases      = 5;
  localparam logic [9:0] RowsOff     = 10'b11111_11111;
  localparam logic [9:0] CalibRows   = 10'b11111_00000;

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
  // Result counting
  // ---------------------------------------------------------------------------
  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s at %0t ns", name, $time);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Monitor state
  // ---------------------------------------------------------------------------
  int  expected_phase = 0;
  int  boost_cycles = 0;
  int  period_starts = 0;
  int  cal_periods = 0;
  bit  late_change = 1'b0;
  bit  off_phase_change = 1'b0;
  bit  pre_error = 1'b0;
  time last_edge = 0;

  // ---------------------------------------------------------------------------
  // Column model
  // ---------------------------------------------------------------------------
  // Column c carries offset[c] trim steps more than the reference, which sits
  // at mid-code, so it fires when offset[c] + code > 8. Every column trims to
  // a code inside the range.
  int offset [8] = '{0, 3, -2, 7, -6, 1, -5, 6};
  int expected_code [8];

  bit         model_on = 1'b1;
  bit         ref_low = 1'b0;
  logic [8:0] forced_win = '0;

  function automatic logic [3:0] code_of(input logic [31:0] pins, input int column);
    return {pins[4 * column], pins[4 * column + 1], pins[4 * column + 2], pins[4 * column + 3]};
  endfunction

  function automatic logic [8:0] race(input logic [31:0] pins);
    logic [8:0] fired;
    fired[8] = !ref_low;
    for (int column = 0; column < 8; column++)
      fired[column] = offset[column] + int'(code_of(pins, column)) > 8;
    return fired;
  endfunction

  // The latches clear in precharge and settle halfway through the race.
  always @(negedge clk) begin
    if (pre)
      win <= '0;
    else if (expected_phase == 3)
      win <= model_on ? race(trim) : forced_win;
  end

  // ---------------------------------------------------------------------------
  // Phase reference and monitors
  // ---------------------------------------------------------------------------
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      expected_phase <= 0;
    end else begin
      expected_phase <= (expected_phase == Phases - 1) ? 0 : expected_phase + 1;
      if (expected_phase == Phases - 1) begin
        period_starts <= period_starts + 1;
        if (cal)
          cal_periods <= cal_periods + 1;
      end
    end
  end

  always @(posedge clk)
    last_edge = $time;

  // outputs move on clock edges only
  always @(xb, pre, rst, cal, boost, half, trim, cal_done, cal_fail, winner, valid, none, fault)
    if (rst_n && $time != last_edge)
      late_change = 1'b1;

  // slow outputs move at period start only
  logic [51:0] slow_previous;
  always @(negedge clk) begin
    if (rst_n) begin
      if ({xb, cal, half, trim, cal_done, cal_fail, winner, valid, none, fault} != slow_previous
          && expected_phase != 0)
        off_phase_change = 1'b1;
      if (pre !== (expected_phase == 0) || rst !== pre)
        pre_error = 1'b1;
      if (boost)
        boost_cycles++;
    end
    slow_previous = {xb, cal, half, trim, cal_done, cal_fail, winner, valid, none, fault};
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic wait_phase(input int phase);
    do @(negedge clk); while (expected_phase != phase);
  endtask

  task automatic wait_periods(input int count);
    repeat (count) wait_phase(0);
  endtask

  function automatic bit codes_expected(input logic [31:0] pins);
    for (int column = 0; column < 8; column++)
      if (code_of(pins, column) != 4'(expected_code[column]))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit all_mid(input logic [31:0] pins);
    return pins == {8{4'b0001}};
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  logic [31:0] before_repeat;
  int          start_period;

  initial begin
    for (int column = 0; column < 8; column++)
      expected_code[column] = (8 - offset[column]) < 0 ? 0
                            : (8 - offset[column]) > 15 ? 15 : 8 - offset[column];

    // reset state
    #(3.5 * ClockPeriod);
    check(pre && rst && xb == RowsOff && !cal && !boost && !half, "reset controls");
    check(all_mid(trim), "reset trim mid-code");
    check(!cal_done && !cal_fail && winner == 0 && !valid && !none && !fault, "reset status");
    rst_n = 1'b1;

    // idle periods
    wait_periods(3);
    check(xb == RowsOff && !cal && !half, "idle rows off");

    // ready test that times out
    ref_low = 1'b1;
    wait_phase(4);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    wait_phase(0);
    check(cal && boost && xb == CalibRows && !half, "calibration entry");
    start_period = period_starts;
    @(negedge clk);
    check(!boost, "boost drops after one cycle");
    wait (cal_fail);
    @(negedge clk);
    check(period_starts - start_period == 40, "fail after 40 periods");
    check(cal_periods == 40, "40 calibration periods");
    check(!cal && !cal_done && xb == RowsOff && all_mid(trim), "idle after fail");
    wait_periods(3);
    check(!cal && cal_fail, "stays idle after fail");
    check(boost_cycles == 1, "one boost cycle");

    // calibration from a held level, one race lost by the reference
    ref_low = 1'b0;
    cal_periods = 0;
    wait_phase(2);
    cal_start = 1'b1;
    wait_phase(0);
    check(boost && cal && !cal_fail, "restart clears fail");
    check(all_mid(trim), "first race at mid-code");
    wait_periods(3);
    check(cal && code_of(trim, 0) == 4'b1100 && code_of(trim, 3) == 4'b0100, "bit 2 race codes");
    before_repeat = trim;
    ref_low = 1'b1;
    wait_periods(1);
    ref_low = 1'b0;
    check(trim == before_repeat, "race without reference repeated");
    wait (cal_done);
    @(negedge clk);
    check(cal_periods == 7, "seven calibration periods");
    check(!cal && !cal_fail && boost_cycles == 2, "calibration end");
    check(codes_expected(trim), "SAR codes");
    check(!fault, "no fault with every code inside the range");
    for (int column = 0; column < 8; column++)
      if (code_of(trim, column) != 4'(expected_code[column]))
        $display("column %0d code %b expected %b", column, code_of(trim, column),
                 4'(expected_code[column]));
    check(half && xb == RowsOff, "normal mode entry");
    cal_start = 1'b0;

    // rows and strap
    model_on = 1'b0;
    wait_phase(2);
    x_in = 10'b10_0110_0101;
    rank = 1'b1;
    wait_phase(4);
    check(xb == RowsOff && half, "rows held until period start");
    wait_phase(0);
    check(xb == ~10'b10_0110_0101 && !half, "rows loaded at period start");

    // read-out
    forced_win = 9'b0_0010_0000;
    wait_periods(2);
    check(valid && !none && !fault && winner == 3'd5, "single winner");
    forced_win = 9'b0_0100_0100;
    wait_periods(1);
    check(!valid && !none && !fault && winner == 3'd5, "two winners");
    forced_win = 9'b1_0000_0000;
    wait_periods(1);
    check(!valid && none && !fault && winner == 3'd5, "reference only");
    forced_win = 9'b1_0000_1000;
    wait_periods(1);
    check(!valid && !none && !fault, "winner with reference");
    forced_win = 9'b0_0000_0000;
    wait_periods(1);
    check(!valid && !none && fault, "nothing fired");
    forced_win = 9'b0_0000_0001;
    wait_periods(1);
    check(valid && !none && !fault && winner == 3'd0, "winner column 0");

    // start ignored once calibrated
    wait_phase(2);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    wait_periods(2);
    check(!cal && cal_done && boost_cycles == 2, "start ignored in normal mode");

    // search abandoned without reference
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    check(!cal_done && all_mid(trim) && xb == RowsOff, "second reset");
    rst_n = 1'b1;
    model_on = 1'b1;
    cal_periods = 0;
    wait_phase(1);
    cal_start = 1'b1;
    @(negedge clk);
    cal_start = 1'b0;
    wait_periods(4);
    check(cal && !all_mid(trim), "search under way");
    ref_low = 1'b1;
    wait (cal_fail);
    @(negedge clk);
    ref_low = 1'b0;
    check(cal_periods == 40, "search abandoned by the 40-period watchdog");
    check(!cal && !cal_done && all_mid(trim) && xb == RowsOff, "idle after abandoned search");

    check(!pre_error, "pre and rst timing");
    check(!late_change, "outputs change on clock edges");
    check(!off_phase_change, "slow outputs change at phase 0");

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  initial begin
    #(200 * Phases * ClockPeriod);
    $display("FAIL timeout");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish(0);
  end

endmodule
