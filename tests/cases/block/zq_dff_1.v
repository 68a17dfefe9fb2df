// zq_dff_1 model, a test cell for tests/block.test and not a library cell

`timescale 1ns / 1ps

module zq_dff_1 (
    output Q,
    input  CLK,
    input  D
);
    reg q;

    always @(posedge CLK) q <= D;
    assign Q = q;

    specify
        (posedge CLK => (Q +: D)) = (0.300, 0.300);
    endspecify
endmodule
