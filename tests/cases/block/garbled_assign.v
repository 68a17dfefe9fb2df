// zr_inv_4 model with its assign cut short, a test case for tests/block.test

`timescale 1ns / 1ps

module zr_inv_4 (
    output Y,
    input  A
);
    assign Y = ~A

    specify
        (A => Y) = (0.040, 0.041);
    endspecify
endmodule
