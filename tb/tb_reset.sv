// Reset and unknown-state testbench

`timescale 1ns/1fs

module tb_reset;

    localparam real QUARTER = 78.125 / 4.0;
    localparam real SAMPLE_STEP = 0.5;
    localparam int OUTPUT_COUNT = 34;

    logic clk = 1'b0;
    logic rst_n;
    logic cal_en;
    logic [4:0] code_in;
    logic cmp;
    bit inputs_known = 1'b0;
    int seed = 7919;

    wire strobe, window;
    wire dac1_up_sel, dac1_dn_sel, dac2_up_sel, dac2_dn_sel, calc_up_sel, calc_dn_sel;
    wire dac1_up, dac1_dn, dac1_dump;
    wire dac2_up, dac2_dn, dac2_dump;
    wire calc_up, calc_dn, calc_dump;
    wire int1_rst, int2_rst;
    wire steer_straight, steer_swap, steer_dump;
    wire in_en;
    wire [4:0] code;
    wire half, bs, frame, cal_done;
    wire cmp_eq, ref_pre;

    okesigma_logic dut (.*);
    okesigma_rails rails (.*);

    wire [OUTPUT_COUNT-1:0] outputs = {strobe, window, dac1_up_sel, dac1_dn_sel, dac2_up_sel, dac2_dn_sel,
                                       calc_up_sel, calc_dn_sel, dac1_up, dac1_dn, dac1_dump, dac2_up, dac2_dn, dac2_dump,
                                       calc_up, calc_dn, calc_dump, int1_rst, int2_rst,
                                       steer_straight, steer_swap, steer_dump, in_en, code,
                                       half, bs, frame, cal_done, cmp_eq, ref_pre};

    logic [OUTPUT_COUNT-1:0] ever_unknown = '0;
    int unknown_samples = 0;
    int samples = 0;
    bit sampling = 1'b0;

    always #(QUARTER) clk = !clk;

    // Random comparator
    always @(posedge clk) begin
        if (inputs_known) cmp <= 1'($random(seed));
    end

    // Sample every output
    always #(SAMPLE_STEP) begin
        if (sampling) begin
            samples++;
            if ($isunknown(outputs)) begin
                unknown_samples++;
                if (unknown_samples <= 10)
                    $display("unknown output at %t: %b", $realtime, outputs);
                for (int i = 0; i < OUTPUT_COUNT; i++)
                    if ($isunknown(outputs[i])) ever_unknown[i] = 1'b1;
            end
        end
    end

    task automatic unknown_inputs();
        inputs_known = 1'b0;
        cal_en = 1'bx;
        code_in = 5'bx;
        cmp = 1'bx;
    endtask

    task automatic known_inputs(input logic with_cal);
        cal_en = with_cal;
        code_in = 5'($random(seed));
        cmp = 1'b0;
        inputs_known = 1'b1;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // Reset from time 0
        rst_n = 1'b0;
        unknown_inputs();
        #(SAMPLE_STEP / 2.0);
        sampling = 1'b1;
        $display("tb_reset: rst_n low from 0 with unknown inputs");
        repeat (40) @(posedge clk);

        // Release into calibration
        known_inputs(1'b1);
        repeat (10) @(posedge clk);
        #(7.0);
        rst_n = 1'b1;
        $display("tb_reset: released at %t with cal_en=1", $realtime);
        repeat (800) @(posedge clk);
        $display("tb_reset: cal_done=%b code=%b after calibration", cal_done, code);

        // Second reset, release with the preset code
        #(11.0);
        rst_n = 1'b0;
        unknown_inputs();
        $display("tb_reset: reset again at %t with unknown inputs", $realtime);
        repeat (20) @(posedge clk);
        known_inputs(1'b0);
        repeat (5) @(posedge clk);
        #(23.0);
        rst_n = 1'b1;
        $display("tb_reset: released at %t with cal_en=0 and code_in=%b", $realtime, code_in);
        repeat (200) @(posedge clk);
        $display("tb_reset: cal_done=%b code=%b", cal_done, code);

        sampling = 1'b0;
        $display("tb_reset: %0d samples, %0d with an unknown output, unknown mask %b", samples, unknown_samples, ever_unknown);
        $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
        if (ever_unknown != '0) $fatal(1, "tb_reset failed");
        $finish;
    end

endmodule
