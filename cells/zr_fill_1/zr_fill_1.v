// zr_fill_1 model, a filler with no devices

`timescale 1ns / 1ps

module zr_fill_1 ();
endmodule
