// =============================================================================
// treslide_reset_tb.sv   Reset of treslide_ctrl from unknown inputs
// =============================================================================
`timescale 1ns / 1ps

module treslide_reset_tb;

  localparam time ClockPeriod = 2000;
  localparam int  Phases      = 5;
  localparam int  Outputs     = 55;

  logic        clk;
  logic        rst_n;
  logic        cal_start;
  logic        rank;
  logic [9:0]  x_in;
  logic [8:0]  win;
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

  // ---------------------------------------------------------------------------
  // Unknown output bits
  // ---------------------------------------------------------------------------
  logic [Outputs-1:0] outputs;
  logic [Outputs-1:0] unknown = '0;
  int                 samples = 0;
  int                 trace = 0;

  assign outputs = {xb, pre, rst, cal, boost, half, trim, cal_done, cal_fail, winner, valid, none,
                    fault};

  // Every sample goes to the trace file when one is given, so that the RTL
  // and gate-level runs can be compared line by line.
  task automatic sample();
    samples++;
    if (trace != 0)
      $fdisplay(trace, "%b", outputs);
    for (int bit_index = 0; bit_index < Outputs; bit_index++)
      if ($isunknown(outputs[bit_index]))
        unknown[bit_index] = 1'b1;
  endtask

  task automatic half_cycle(input bit unknown_inputs);
    #(ClockPeriod / 4);
    if (unknown_inputs) begin
      {rank, x_in, win} = 'x;
    end else begin
      rank = 1'($urandom);
      x_in = 10'($urandom);
      win  = 9'($urandom);
    end
    #(ClockPeriod / 4);
    clk = !clk;
    #1 sample();
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  int seed = 7;

  initial begin
    string trace_file;

    void'($urandom(seed));
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0)
        $fatal(1, "cannot write %s", trace_file);
    end

    // reset with the clock and every other input unknown
    #10 rst_n = 1'b0;
    #(ClockPeriod);
    sample();

    // clock running, inputs unknown or random
    clk = 1'b0;
    cal_start = 'x;
    for (int cycle = 0; cycle < 2 * Phases; cycle++) begin
      half_cycle(cycle % 4 < 2);
      half_cycle(cycle % 4 < 2);
    end

    // released while idle, data inputs unknown
    cal_start = 1'b0;
    #(ClockPeriod / 4);
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 5 * Phases; cycle++) begin
      half_cycle(1'b1);
      half_cycle(1'b1);
    end

    // calibration and read-out on random inputs
    for (int cycle = 0; cycle < 200 * Phases; cycle++) begin
      cal_start = (cycle % (50 * Phases)) < 3;
      half_cycle(1'b0);
      half_cycle(1'b0);
    end

    if (trace != 0)
      $fclose(trace);
    $display("reset_samples = %0d", samples);
    $display("reset_unknown_outputs = %0d", $countones(unknown));
    for (int bit_index = 0; bit_index < Outputs; bit_index++)
      if (unknown[bit_index])
        $display("unknown output bit %0d", bit_index);
    $finish;
  end

endmodule
