// ----------------------------------------------------------------------------
// okaref_reg_cosim.v: okaref_reg on one input and one output vector
// ----------------------------------------------------------------------------
// d_cosim needs a timescale, or Icarus time never advances.
`timescale 1ns / 1ps
`include "okaref_reg.sv"

module okaref_reg_cosim (
    input  [11:0] pins,
    output [9:0]  code
);

    okaref_reg register (
        .clk     (pins[11]),
        .rst_n   (pins[10]),
        .code_in (pins[9:0]),
        .code    (code)
    );

endmodule
