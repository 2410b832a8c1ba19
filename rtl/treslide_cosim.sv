// =============================================================================
// treslide_cosim.sv   Control logic wrapped for the ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// The d_cosim shim takes its port order from the generated header, so every
// input shares one vector and every output another.
module treslide_cosim (
  input  logic [22:0] din,
  output logic [54:0] dout
);

  treslide_ctrl ctrl (
    .clk       (din[22]),
    .rst_n     (din[21]),
    .cal_start (din[20]),
    .rank      (din[19]),
    .x_in      (din[18:9]),
    .win       (din[8:0]),
    .xb        (dout[54:45]),
    .pre       (dout[44]),
    .rst       (dout[43]),
    .cal       (dout[42]),
    .boost     (dout[41]),
    .half      (dout[40]),
    .trim      (dout[39:8]),
    .cal_done  (dout[7]),
    .cal_fail  (dout[6]),
    .winner    (dout[5:3]),
    .valid     (dout[2]),
    .none      (dout[1]),
    .fault     (dout[0])
  );

endmodule
