// zr_tap_1 model, a well and substrate tap with no logic

`timescale 1ns / 1ps

module zr_tap_1 ();
endmodule
