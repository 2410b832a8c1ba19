// =============================================================================
// treslide_logic_tb.sv   treslide_ctrl against a column model
// =============================================================================
`timescale 1ns / 1ps

module treslide_logic_tb;

  localparam time        ClockPeriod = 2000;
  localparam int         Phases      = 5;
  localparam logic [9:0] RowsOff     = 10'b11111_11111;
  localparam logic [9:0] CalibRows   = 10'b11111_00000;
  localparam logic [9:0] AllRows     = 10'b11111_11111;
  localparam int         Patterns    = 60;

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
  // Check counting
  // ---------------------------------------------------------------------------
  int checks = 0;
  int failures = 0;

  task automatic check(input bit condition, input string name);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Column model
  // ---------------------------------------------------------------------------
  // Currents are in units of 10 nA. A column carries its count, its trim DAC
  // (code / 8) and its offset (in trim steps of 1/8 unit). The reference holds
  // code 8 and its half unit. Every sink follows the ramp from the replica's
  // twelve units, so a column crosses at Tau ln(12 / I) after the race starts
  // and its detector trips a further DetectorDelay / sqrt(I) later.
  localparam real Tau           = 1450.0;
  localparam real ReplicaUnits  = 12.0;
  localparam real DetectorDelay = 300.0;
  localparam real InhibitDelay  = 5.0;

  // Offsets keep 0.4 step or more away from a decision, which is 12 ns or
  // more against the reference at count 5. Columns 1 and 6 are equal, so the
  // two tie in normal mode when their counts are equal. Every code ends inside
  // the trim range, so fault stays low unless a column is stuck.
  real offset [8] = '{0.5, 3.4, -2.6, 5.6, -6.5, -5.5, 3.4, 6.4};
  int  expected_code [8];

  logic [9:0] weight [9];
  bit         reference_dead = 1'b0;
  bit         array_silent = 1'b0;
  bit         reference_plan [$];    // calibration races, fired or silent
  logic [8:0] stuck_fired = '0;      // trip at once in every race, bit 8 the reference
  logic [7:0] stuck_silent = '0;     // never trip
  int         race_number = 0;

  function automatic logic [3:0] code_of(input logic [31:0] pins, input int column);
    return {pins[4 * column], pins[4 * column + 1], pins[4 * column + 2], pins[4 * column + 3]};
  endfunction

  function automatic int count_of(input logic [9:0] weights, input logic [9:0] rows_low);
    int count = 0;
    for (int row = 0; row < 10; row++)
      if (weights[row] && !rows_low[row])
        count++;
    return count;
  endfunction

  function automatic real trip_time(input real units);
    real crossing;
    crossing = (units >= ReplicaUnits) ? 0.0 : Tau * $ln(ReplicaUnits / units);
    return crossing + DetectorDelay / $sqrt(units);
  endfunction

  // The latches reset while rst is high. A trip still pending then is void.
  always @(posedge rst) begin
    race_number++;
    win = '0;
  end

  always @(negedge rst)
    start_race();

  task automatic start_race();
    real units [9];
    real trip [9];
    bit  alive [9];
    bit  drives [9];
    real inhibit = 1.0e9;

    for (int column = 0; column < 8; column++) begin
      units[column] = count_of(weight[column], xb) + (code_of(trim, column) + offset[column]) / 8.0;
      alive[column] = units[column] > 0.0 && !array_silent;
      drives[column] = !cal;
    end
    units[8]  = count_of(weight[8], xb) + 1.0 + (half ? 0.5 : 0.0);
    alive[8]  = (cal && reference_plan.size() > 0) ? reference_plan.pop_front()
              : !reference_dead && !array_silent;
    drives[8] = 1'b1;

    // Stuck latches. Every stuck-fired one trips 50 ns into the race, so two
    // or more of them latch together within the inhibit delay.
    for (int column = 0; column < 9; column++) begin
      if (column < 8 && stuck_silent[column])
        alive[column] = 1'b0;
      if (stuck_fired[column])
        alive[column] = 1'b1;
    end

    for (int column = 0; column < 9; column++) begin
      trip[column] = alive[column] ? trip_time(units[column]) : 1.0e9;
      if (stuck_fired[column])
        trip[column] = 50.0;
      if (drives[column] && trip[column] + InhibitDelay < inhibit)
        inhibit = trip[column] + InhibitDelay;
    end

    for (int column = 0; column < 9; column++)
      if (alive[column] && trip[column] < inhibit)
        fork
          automatic int  latched = column;
          automatic int  race    = race_number;
          automatic real delay   = trip[column];
          begin
            // verilator lint_off ZERODLY
            #(delay);
            // verilator lint_on ZERODLY
            if (race_number == race && !rst)
              win[latched] = 1'b1;
          end
        join_none
  endtask

  // ---------------------------------------------------------------------------
  // Phase reference and monitors
  // ---------------------------------------------------------------------------
  int  expected_phase = 0;
  int  period_starts = 0;
  int  cal_periods = 0;
  int  boost_cycles = 0;
  int  pre_errors = 0;
  int  late_changes = 0;
  int  off_phase_changes = 0;
  time last_edge = 0;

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

  // The latches as read at the period's last edge, before precharge clears
  // them.
  logic [8:0] last_race = '0;

  always @(posedge clk) begin
    last_edge = $time;
    if (rst_n && expected_phase == Phases - 1)
      last_race = win;
  end

  // outputs move on rising clock edges only
  always @(xb, pre, rst, cal, boost, half, trim, cal_done, cal_fail, winner, valid, none, fault)
    if (rst_n && $time != last_edge)
      late_changes++;

  // everything but pre, rst and boost moves at a period start only
  logic [51:0] slow_previous;
  always @(negedge clk) begin
    if (rst_n) begin
      if ({xb, cal, half, trim, cal_done, cal_fail, winner, valid, none, fault} != slow_previous
          && expected_phase != 0) begin
        off_phase_changes++;
        $display("FAIL output change in phase %0d at %0t", expected_phase, $time);
      end
      if (pre !== (expected_phase == 0) || rst !== pre)
        pre_errors++;
      if (boost)
        boost_cycles++;
    end
    slow_previous = {xb, cal, half, trim, cal_done, cal_fail, winner, valid, none, fault};
  end

  // gated clock edges
  int request_edges = 0;
  int calibration_edges = 0;
  int period_edges = 0;
  int readout_edges = 0;

  always @(posedge dut.request_clk)     request_edges++;
  always @(posedge dut.calibration_clk) calibration_edges++;
  always @(posedge dut.period_clk)      period_edges++;
  always @(posedge dut.readout_clk)     readout_edges++;

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------
  task automatic wait_phase(input int phase);
    do @(negedge clk); while (expected_phase != phase);
  endtask

  task automatic wait_periods(input int count);
    repeat (count) wait_phase(0);
  endtask

  task automatic request_calibration();
    wait_phase(4);
    cal_start = 1'b1;
    repeat (3) @(negedge clk);
    cal_start = 1'b0;
  endtask

  task automatic wait_calibration_end(input int limit);
    int waited = 0;
    while (!cal && waited < 2 * Phases) begin
      @(negedge clk);
      waited++;
    end
    while (cal && waited < limit * Phases) begin
      @(negedge clk);
      waited++;
    end
  endtask

  task automatic write_weights(input logic [9:0] columns, input logic [9:0] reference);
    for (int column = 0; column < 8; column++)
      weight[column] = columns;
    weight[8] = reference;
  endtask

  function automatic bit codes_expected();
    for (int column = 0; column < 8; column++)
      if (code_of(trim, column) != 4'(expected_code[column]))
        return 1'b0;
    return 1'b1;
  endfunction

  function automatic bit reset_outputs();
    return xb == RowsOff && pre && rst && !cal && !boost && !half && trim == {8{4'b0001}}
        && !cal_done && !cal_fail && winner == 3'd0 && !valid && !none && !fault;
  endfunction

  task automatic report_codes();
    for (int column = 0; column < 8; column++)
      if (code_of(trim, column) != 4'(expected_code[column]))
        $display("column %0d code %0d, expected %0d", column, code_of(trim, column),
                 expected_code[column]);
  endtask

  // A normal calibration: two ready races and four successive approximation
  // races.
  task automatic calibrate(input string name, input int periods, input bit expect_fault);
    cal_periods = 0;
    write_weights(AllRows, AllRows);
    request_calibration();
    wait_calibration_end(50);
    @(negedge clk);
    check(cal_done && !cal_fail && !cal, {name, ": calibration done"});
    check(fault == expect_fault, $sformatf("%s: fault %b, expected %b", name, fault, expect_fault));
    check(cal_periods == periods, $sformatf("%s: %0d calibration periods, expected %0d",
                                            name, cal_periods, periods));
    check(codes_expected(), {name, ": every column at its code"});
    report_codes();
    write_weights('0, '0);
  endtask

  // ---------------------------------------------------------------------------
  // Read-out patterns
  // ---------------------------------------------------------------------------
  // Pattern weights and rows are set in phase 4, the rows load at the next
  // period start, and the race result reads out one period later.
  int expected_winner;

  task automatic random_pattern();
    logic [9:0] rows;
    int         active;
    int         top;
    int         counts [8];

    do rows = 10'($urandom); while (rows == '0);
    active = $countones(rows);
    top = $urandom_range(1, active);
    expected_winner = $urandom_range(0, 7);
    for (int column = 0; column < 8; column++)
      counts[column] = (column == expected_winner) ? top : $urandom_range(0, top - 1);

    for (int column = 0; column < 8; column++) begin
      logic [9:0] chosen = '0;
      int         left = counts[column];
      for (int row = 0; row < 10; row++)
        if (rows[row] && left > 0 && ($urandom_range(0, 1) == 1
            || $countones(rows >> row) <= left)) begin
          chosen[row] = 1'b1;
          left--;
        end
      // weights on rows that are off must not count
      weight[column] = chosen | (10'($urandom) & ~rows);
    end
    weight[8] = '0;
    x_in = rows;
  endtask

  task automatic read_out(input string name, input bit expect_valid, input bit expect_none,
                          input int expect_winner, input bit expect_fault = 1'b0);
    wait_periods(2);
    check(valid == expect_valid && none == expect_none && winner == 3'(expect_winner)
          && fault == expect_fault,
          $sformatf("%s: valid %b none %b winner %0d fault %b, expected %b %b %0d %b", name,
                    valid, none, winner, fault, expect_valid, expect_none, expect_winner,
                    expect_fault));
  endtask

  task automatic check_race(input string name, input logic [8:0] expected);
    check(last_race == expected, $sformatf("%s: latches %b, expected %b", name, last_race,
                                           expected));
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int          start_periods;
  int          edges_before [4];
  int          last_winner;
  int          boosts_before;
  logic [31:0] before_repeat;

  function automatic int trimmed_code(input int column);
    int code = $rtoi($floor(8.0 - offset[column]));
    return (code < 0) ? 0 : (code > 15) ? 15 : code;
  endfunction

  task automatic pulse_reset();
    rst_n = 1'b0;
    #(ClockPeriod);
    rst_n = 1'b1;
  endtask

  // A calibration from reset whose reference fires in the two ready races
  // and then only in the four search races from first_race on.
  task automatic late_search(input int first_race);
    pulse_reset();
    reference_dead = 1'b1;
    reference_plan = '{1, 1};
    repeat (first_race - 3) reference_plan.push_back(1'b0);
    repeat (4) reference_plan.push_back(1'b1);
    cal_periods = 0;
    write_weights(AllRows, AllRows);
    request_calibration();
    wait_calibration_end(50);
    @(negedge clk);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    for (int column = 0; column < 8; column++)
      expected_code[column] = trimmed_code(column);
    write_weights('0, '0);

    // reset held from time zero
    #(3.3 * ClockPeriod);
    check(reset_outputs(), "reset from time zero");
    rst_n = 1'b1;

    // idle
    wait_periods(3);
    check(xb == RowsOff && !cal && !half && !cal_done && trim == {8{4'b0001}}, "idle outputs");
    check(boost_cycles == 0, "no boost while idle");

    // calibration
    edges_before = '{request_edges, calibration_edges, period_edges, readout_edges};
    cal_periods = 0;
    write_weights(AllRows, AllRows);
    request_calibration();
    wait_phase(0);
    check(cal && boost && xb == CalibRows && !half && trim == {8{4'b0001}}, "calibration entry");
    @(negedge clk);
    check(!boost && boost_cycles == 1, "boost for one cycle");
    wait_periods(3);
    check(code_of(trim, 3) == 4'b0100 && code_of(trim, 4) == 4'b1100,
          "strong column clears the MSB, weak column keeps it");
    wait_calibration_end(50);
    @(negedge clk);
    check(cal_done && !cal_fail && !cal, "calibration done");
    check(cal_periods == 6, $sformatf("%0d calibration periods, expected 6", cal_periods));
    check(codes_expected(), "every column at its code");
    report_codes();
    check(!fault, "no fault after a healthy calibration");
    check(calibration_edges - edges_before[1] == 7,
          $sformatf("%0d calibration clock edges, expected 7", calibration_edges - edges_before[1]));
    check(readout_edges == edges_before[3] && !valid && !none && winner == 3'd0,
          "no read-out before calibration is done");
    check(half && xb == RowsOff, "normal mode entry");

    // normal read-out, clock gates counted
    edges_before = '{request_edges, calibration_edges, period_edges, readout_edges};
    start_periods = period_starts;
    for (int pattern = 0; pattern < Patterns; pattern++) begin
      wait_phase(4);
      random_pattern();
      read_out($sformatf("pattern %0d", pattern), 1'b1, 1'b0, expected_winner);
    end
    check(request_edges == edges_before[0] && calibration_edges == edges_before[1],
          "request and calibration clocks stopped in normal mode");
    check(period_edges - edges_before[2] == period_starts - start_periods
          && readout_edges - edges_before[3] == period_starts - start_periods,
          "period and read-out clocks once a period");
    check(xb == ~x_in, "rows follow x_in");

    // tie between columns 1 and 6
    last_winner = int'(winner);
    wait_phase(4);
    x_in = 10'b00000_11111;
    write_weights(10'b00000_00011, '0);
    weight[1] = 10'b00000_11110;
    weight[6] = 10'b00000_01111;
    read_out("tie", 1'b0, 1'b0, last_winner);
    check_race("tie", 9'b0_0100_0010);

    // empty array, the reference alone fires
    wait_phase(4);
    write_weights('0, '0);
    read_out("reference alone", 1'b0, 1'b1, last_winner);
    check_race("reference alone", 9'b1_0000_0000);

    // rows off
    wait_phase(4);
    write_weights(AllRows, '0);
    x_in = '0;
    read_out("rows off", 1'b0, 1'b1, last_winner);
    check_race("rows off", 9'b1_0000_0000);

    // nothing trips within the race
    wait_phase(4);
    array_silent = 1'b1;
    read_out("silent array", 1'b0, 1'b0, last_winner, 1'b1);
    check_race("silent array", '0);
    array_silent = 1'b0;

    // one active cell against an empty array, fault cleared
    wait_phase(4);
    write_weights('0, '0);
    weight[2] = 10'b00010_00000;
    x_in = 10'b00010_00000;
    read_out("one against none", 1'b1, 1'b0, 2);

    // column 5 alone, so that winner differs from the column of the next race
    wait_phase(4);
    write_weights('0, '0);
    weight[5] = 10'b00010_00000;
    read_out("column 5 against none", 1'b1, 1'b0, 5);

    // A column and the reference latch in the same race. Neither valid nor
    // none may be read, and winner keeps the last valid decision.
    wait_phase(4);
    write_weights('0, '0);
    x_in = '0;
    stuck_fired = 9'b1_0000_0100;
    read_out("column 2 with the reference", 1'b0, 1'b0, 5);
    check_race("column 2 with the reference", 9'b1_0000_0100);

    // two columns and the reference
    wait_phase(4);
    stuck_fired = 9'b1_0100_0010;
    read_out("columns 1 and 6 with the reference", 1'b0, 1'b0, 5);
    check_race("columns 1 and 6 with the reference", 9'b1_0100_0010);
    stuck_fired = '0;

    // half unit off on rank
    wait_phase(4);
    rank = 1'b1;
    wait_phase(0);
    check(!half, "half off for ranking");
    wait_phase(4);
    rank = 1'b0;
    wait_phase(0);
    check(half, "half back on");

    // start ignored once calibrated
    request_calibration();
    wait_periods(2);
    check(!cal && cal_done && boost_cycles == 1, "start ignored in normal mode");

    // reset in the middle of a race
    wait_phase(4);
    random_pattern();
    wait_phase(0);
    wait_phase(3);
    check(win != '0, "race under way before reset");
    #(ClockPeriod / 4);
    rst_n = 1'b0;
    #1;
    check(reset_outputs(), "outputs reset at once");
    #(ClockPeriod);
    check(win == '0 && reset_outputs(), "latches and outputs held in reset");
    #(ClockPeriod / 2 + 100);
    rst_n = 1'b1;
    @(negedge clk);
    check(pre && rst, "precharge after reset");
    wait_periods(2);
    check(!cal_done && !cal && xb == RowsOff && trim == {8{4'b0001}}, "idle after reset");

    // ready test repeated while the reference is silent
    reference_plan = '{0, 0};
    calibrate("two silent ready races", 8, 1'b0);

    // reset in the middle of a calibration race
    pulse_reset();
    write_weights(AllRows, AllRows);
    request_calibration();
    wait_periods(4);
    wait_phase(3);
    check(cal && trim != {8{4'b0001}}, "search under way before reset");
    rst_n = 1'b0;
    #1;
    check(reset_outputs(), "calibration reset at once");
    #(2 * ClockPeriod + 300);
    rst_n = 1'b1;
    wait_periods(1);

    // ready test broken by a silent race, then one successive approximation
    // race without the reference, repeated
    reference_plan = '{1, 0, 1, 1, 1, 0};
    cal_periods = 0;
    write_weights(AllRows, AllRows);
    request_calibration();
    wait_phase(0);
    wait_periods(5);
    before_repeat = trim;
    wait_periods(1);
    check(trim == before_repeat, "race without the reference repeated");
    wait_calibration_end(50);
    @(negedge clk);
    check(cal_done && !cal_fail && cal_periods == 9,
          $sformatf("broken ready test and repeated race: %0d periods, expected 9", cal_periods));
    check(codes_expected(), "broken ready test: every column at its code");
    report_codes();
    write_weights('0, '0);

    // The reference fires in calibration races 1, 2 and 37 to 40. The last
    // search race is the 40th period, and its decision must stand.
    late_search(37);
    check(cal_done && !cal_fail && !cal && cal_periods == 40,
          $sformatf("search ending in race 40: %0d periods, expected 40 with cal_done",
                    cal_periods));
    check(codes_expected() && !fault, "search ending in race 40: every column at its code");
    report_codes();

    // races 1, 2 and 38 to 41, one bit still open after the 40th period
    late_search(38);
    check(cal_fail && !cal_done && !cal && cal_periods == 40,
          $sformatf("search cut after race 40: cal_fail after %0d periods, expected 40",
                    cal_periods));
    check(trim == {8{4'b0001}} && xb == RowsOff, "mid-code after a search cut at race 40");
    reference_plan.delete();
    write_weights('0, '0);

    // reference never fires
    pulse_reset();
    reference_dead = 1'b1;
    cal_periods = 0;
    write_weights(AllRows, AllRows);
    request_calibration();
    wait_calibration_end(50);
    @(negedge clk);
    check(cal_fail && !cal_done && !cal && cal_periods == 40,
          $sformatf("cal_fail after %0d periods, expected 40", cal_periods));
    check(xb == RowsOff && trim == {8{4'b0001}} && !half, "idle after cal_fail");
    wait_periods(3);
    check(cal_fail && !cal, "stays failed");

    // cal_start held high through a cal_fail runs one calibration only
    boosts_before = boost_cycles;
    cal_periods = 0;
    write_weights(AllRows, AllRows);
    wait_phase(2);
    cal_start = 1'b1;
    wait_calibration_end(50);
    @(negedge clk);
    check(cal_fail && !cal && cal_periods == 40,
          $sformatf("start held: cal_fail after %0d periods, expected 40", cal_periods));
    wait_periods(4);
    check(cal_fail && !cal && cal_periods == 40 && boost_cycles == boosts_before + 1,
          "no restart while start is held");
    cal_start = 1'b0;
    wait_periods(2);
    check(cal_fail && !cal && boost_cycles == boosts_before + 1, "no start on the falling edge");

    // reference lost during the search
    reference_plan = '{1, 1, 1, 1};
    cal_periods = 0;
    request_calibration();
    wait_phase(0);
    @(negedge clk);
    check(!cal_fail && cal, "restart clears cal_fail");
    wait_calibration_end(50);
    @(negedge clk);
    check(cal_fail && !cal_done && cal_periods == 40,
          $sformatf("search abandoned after %0d periods, expected 40", cal_periods));
    check(trim == {8{4'b0001}} && xb == RowsOff, "mid-code after abandoned search");

    // The reference fires in the ready test and again in search race 30 only.
    // Every calibration period counts, so the late race must not win time.
    reference_plan = '{1, 1};
    repeat (29) reference_plan.push_back(1'b0);
    reference_plan.push_back(1'b1);
    cal_periods = 0;
    request_calibration();
    wait_phase(0);
    wait_periods(32);
    check(cal && trim != {8{4'b0001}}, "late search race taken");
    wait_calibration_end(50);
    @(negedge clk);
    check(cal_fail && !cal_done && !cal && cal_periods == 40,
          $sformatf("watchdog after a late search race: %0d periods, expected 40", cal_periods));
    wait_periods(2);
    check(cal_fail && !cal_done, "no calibration after the watchdog");

    // recovery
    reference_dead = 1'b0;
    reference_plan.delete();
    calibrate("after cal_fail", 6, 1'b0);
    wait_phase(4);
    random_pattern();
    read_out("pattern after recovery", 1'b1, 1'b0, expected_winner);

    // column stuck firing, trimmed to the bottom
    pulse_reset();
    stuck_fired[2] = 1'b1;
    expected_code[2] = 0;
    calibrate("column 2 always fires", 6, 1'b1);
    stuck_fired = '0;
    expected_code[2] = trimmed_code(2);

    // column stuck silent, trimmed to the top
    pulse_reset();
    stuck_silent[5] = 1'b1;
    expected_code[5] = 15;
    calibrate("column 5 never fires", 6, 1'b1);
    stuck_silent = '0;
    expected_code[5] = trimmed_code(5);

    check(pre_errors == 0, $sformatf("pre and rst timing, %0d errors", pre_errors));
    check(late_changes == 0, $sformatf("outputs off the clock edge, %0d", late_changes));
    check(off_phase_changes == 0, $sformatf("changes off the period start, %0d", off_phase_changes));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(800 * Phases * ClockPeriod);
    $display("FAIL timeout");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
