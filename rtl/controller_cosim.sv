// ------------------------------------------------------------------------------
// controller_cosim.sv    controller with vector ports for d_cosim
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// pins_in  = {clk, rst_n, thermo[6:0]}
// pins_out = {rst, pre, ffo, hold, res, shift, up, dout[13:0], valid, ovr}
// The first node of each vector in the A-device line is its top bit.

module controller_cosim (
  input  logic [8:0]  pins_in,
  output logic [22:0] pins_out
);

  controller core (
    .clk    (pins_in[8]),
    .rst_n  (pins_in[7]),
    .thermo (pins_in[6:0]),
    .rst    (pins_out[22]),
    .pre    (pins_out[21]),
    .ffo    (pins_out[20]),
    .hold   (pins_out[19]),
    .res    (pins_out[18]),
    .shift  (pins_out[17]),
    .up     (pins_out[16]),
    .dout   (pins_out[15:2]),
    .valid  (pins_out[1]),
    .ovr    (pins_out[0])
  );

endmodule
