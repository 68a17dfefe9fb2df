// zq_spare_1 model, a test cell for tests/block.test and not a library cell

`timescale 1ns / 1ps

module zq_spare_1 ();
endmodule
