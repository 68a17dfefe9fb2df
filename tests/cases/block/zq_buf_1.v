// zq_buf_1 model, a test repeater for tests/block.test and not a library cell

`timescale 1ns / 1ps

module zq_buf_1 (
    output X,
    input  A
);
    assign X = A;
endmodule
