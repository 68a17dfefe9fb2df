// zq_dff_1 model without its D port

`timescale 1ns / 1ps

module zq_dff_1 (
    output Q,
    input  CLK
);
    reg q;

    always @(posedge CLK) q <= D;
    assign Q = q;

    specify
        (posedge CLK => (Q +: D)) = (0.300, 0.300);
    endspecify
endmodule
