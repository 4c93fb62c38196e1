// Two flops capturing one input

module two_captures (
    input  logic clk,
    input  logic data,
    input  logic enable,
    output logic first,
    output logic second
);

    always_ff @(negedge clk) begin
        first <= data;
        if (enable)
            second <= !data;
    end

endmodule
