// zq_dffr_1 model, a test cell for tests/block.test and not a library cell

`timescale 1ns / 1ps

module zq_dffr_1 (
    output Q,
    input  CLK,
    input  D,
    input  RESET_B
);
    reg q;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B) q <= 1'b0;
        else q <= D;
    assign Q = q;
endmodule
