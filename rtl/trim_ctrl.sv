`timescale 1ns / 1ps

module trim_ctrl (
    input  logic        en,    // low opens every tap (power-down)
    input  logic [4:0]  trim,  // untrimmed default 5'b10000, which the analog testbenches tie
    output logic [31:0] tap    // one-hot to the taps of r1 and r2 and the code's lead device
);

  assign tap = en ? 32'd1 << trim : 32'd0;

endmodule
