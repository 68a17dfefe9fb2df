// zq_buf_2 model, a test repeater for tests/block.test and not a library cell

`timescale 1ns / 1ps

module zq_buf_2 (
    output X,
    input  A
);
    assign X = A;
endmodule
