// zr_inv_4 functional model

`timescale 1ns / 1ps

module zr_inv_4 (
    output Y,
    input  A
);
    assign Y = ~A;
endmodule
