// Kit cell timing models for the testbenches

// The kit's Verilog models have zero delays, so the window and the selects
// would change in the same time step and the rails would glitch. These models
// carry the typical Liberty delays at a light load instead.

`timescale 1ns/1fs

module sg13g2_dlygate4sd3_1 (output wire X, input wire A);
    assign #0.46 X = A;
endmodule

module sg13g2_and2_1 (output wire X, input wire A, input wire B);
    assign #0.17 X = A & B;
endmodule

module sg13g2_o21ai_1 (output wire Y, input wire A1, input wire A2, input wire B1);
    assign #0.15 Y = !((A1 | A2) & B1);
endmodule
