// =============================================================================
// treslide_cosim.sv   Control logic wrapped for the ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// The d_cosim shim takes its port order from the generated header, so every
// input shares one vector and every output another.
module treslide_cosim (
  input  logic [22:0] din,
  output logic [53:0] dout
);

  treslide_ctrl ctrl (
    .clk       (din[22]),
    .rst_n     (din[21]),
    .cal_start (din[20]),
    .rank      (din[19]),
    .x_in      (din[18:9]),
    .win       (din[8:0]),
    .xb        (dout[53:44]),
    .pre       (dout[43]),
    .rst       (dout[42]),
    .cal       (dout[41]),
    .boost     (dout[40]),
    .half      (dout[39]),
    .trim      (dout[38:7]),
    .cal_done  (dout[6]),
    .cal_fail  (dout[5]),
    .winner    (dout[4:2]),
    .valid     (dout[1]),
    .none      (dout[0])
  );

endmodule
