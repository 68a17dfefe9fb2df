// zq_dff_1 model with a bus port the reader cannot take

`timescale 1ns / 1ps

module zq_dff_1 (
    output Q,
    input  CLK,
    input  [1:0] D
);
    reg q;

    always @(posedge CLK) q <= D;
    assign Q = q;

    specify
        (posedge CLK => (Q +: D)) = (0.300, 0.300);
    endspecify
endmodule
