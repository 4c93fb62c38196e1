// okesigma control logic

module okesigma_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [4:0] code_in,
    input  logic       cmp,
    output logic       strobe,
    output logic       dac1_up,
    output logic       dac1_dn,
    output logic       dac1_dump,
    output logic       dac2_up,
    output logic       dac2_dn,
    output logic       dac2_dump,
    output logic       calc_up,
    output logic       calc_dn,
    output logic       calc_dump,
    output logic       int1_rst,
    output logic       int2_rst,
    output logic       steer_straight,
    output logic       steer_swap,
    output logic       steer_dump,
    output logic       in_en,
    output logic [4:0] code,
    output logic       half,
    output logic       bs,
    output logic       frame,
    output logic       cal_done,
    output logic       cmp_eq,
    output logic       ref_pre
);

    // Comparator level at the decide step that keeps the bit under test.
    // Flip this if the transistor comparator turns out inverted.
    localparam logic CMP_KEEP = 1'b1;

    // Periods
    localparam int WAIT_PERIODS = 32;
    localparam int TRIAL_PERIODS = 21;

    // Trial steps, first period of each
    localparam int INTEGRATE_UP = 2;
    localparam int COMPARE_STRAIGHT = 5;
    localparam int RESET_INT1 = 10;
    localparam int INTEGRATE_DN = 12;
    localparam int COMPARE_SWAP = 15;
    localparam int DECIDE = 20;

    // Modes
    localparam logic [1:0] MODE_WAIT = 2'd0;
    localparam logic [1:0] MODE_SEARCH = 2'd1;
    localparam logic [1:0] MODE_RUN = 2'd2;

    // Switch groups {up, dn, dump} and {straight, swap, dump}
    localparam logic [2:0] PULSE_UP = 3'b100;
    localparam logic [2:0] PULSE_DN = 3'b010;
    localparam logic [2:0] DUMP = 3'b001;
    localparam logic [2:0] STRAIGHT = 3'b100;
    localparam logic [2:0] SWAP = 3'b010;

    logic [1:0] mode, next_mode;
    logic [5:0] count, next_count;
    logic [4:0] probe, next_probe;
    logic [4:0] next_code;
    logic       load;

    logic [2:0] dac1, dac2, calc, steer;
    logic [2:0] pulse1, pulse2, pulse_cal;
    logic [2:0] next_steer;
    logic       next_int1_rst, next_int2_rst, next_in_en;

    assign {dac1_up, dac1_dn, dac1_dump} = dac1;
    assign {dac2_up, dac2_dn, dac2_dump} = dac2;
    assign {calc_up, calc_dn, calc_dump} = calc;
    assign {steer_straight, steer_swap, steer_dump} = steer;

    // Phase divider
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            strobe <= 1'b0;
        else
            strobe <= !strobe;
    end

    // Sequencer and SAR for the period that starts at 3T/4
    always_comb begin
        next_mode = mode;
        next_count = count + 6'd1;
        next_probe = probe;
        next_code = code;
        load = 1'b0;

        case (mode)
            MODE_WAIT: begin
                if (count == 6'(WAIT_PERIODS)) begin
                    next_count = 6'd0;
                    if (cal_en) begin
                        next_mode = MODE_SEARCH;
                        next_probe = 5'b10000;
                        next_code = 5'b10000;
                    end else begin
                        next_mode = MODE_RUN;
                        next_code = code_in;
                        load = 1'b1;
                    end
                end
            end

            MODE_SEARCH: begin
                if (count == 6'(TRIAL_PERIODS - 1)) begin
                    next_count = 6'd0;
                    next_probe = probe >> 1;
                    next_code = ((bs == CMP_KEEP) ? code : (code & ~probe)) | (probe >> 1);
                    if (probe == 5'b00001) begin
                        next_mode = MODE_RUN;
                        load = 1'b1;
                    end
                end
            end

            default: begin
                next_count = count;
            end
        endcase
    end

    // Step controls for the period that starts at 3T/4
    always_comb begin
        next_int1_rst = 1'b1;
        next_int2_rst = 1'b1;
        next_steer = DUMP;
        next_in_en = 1'b0;

        case (next_mode)
            MODE_SEARCH: begin
                if (next_count >= 6'(INTEGRATE_UP)) begin
                    next_int1_rst = 1'b0;
                end
                if (next_count >= 6'(COMPARE_STRAIGHT)) begin
                    next_int2_rst = 1'b0;
                end
                if (next_count >= 6'(RESET_INT1) && next_count < 6'(INTEGRATE_DN)) begin
                    next_int1_rst = 1'b1;
                end
                if (next_count >= 6'(COMPARE_STRAIGHT) && next_count < 6'(RESET_INT1)) begin
                    next_steer = STRAIGHT;
                end
                if (next_count >= 6'(COMPARE_SWAP) && next_count < 6'(DECIDE)) begin
                    next_steer = SWAP;
                end
            end

            MODE_RUN: begin
                next_int1_rst = 1'b0;
                next_int2_rst = 1'b0;
                next_steer = STRAIGHT;
                next_in_en = 1'b1;
            end

            default: ;
        endcase
    end

    // DAC pulse states for the slot from T/4 to 3T/4
    always_comb begin
        pulse1 = DUMP;
        pulse2 = DUMP;
        pulse_cal = DUMP;

        case (mode)
            MODE_SEARCH: begin
                if (count >= 6'(INTEGRATE_UP) && count < 6'(COMPARE_STRAIGHT)) begin
                    pulse1 = PULSE_UP;
                end
                if (count >= 6'(INTEGRATE_DN) && count < 6'(COMPARE_SWAP)) begin
                    pulse1 = PULSE_DN;
                end
                if ((count >= 6'(COMPARE_STRAIGHT) && count < 6'(RESET_INT1)) ||
                    (count >= 6'(COMPARE_SWAP) && count < 6'(DECIDE))) begin
                    pulse2 = PULSE_DN;
                    pulse_cal = PULSE_DN;
                end
            end

            MODE_RUN: begin
                pulse1 = cmp ? PULSE_DN : PULSE_UP;
                pulse2 = cmp ? PULSE_DN : PULSE_UP;
            end

            default: ;
        endcase
    end

    // Falling-edge registers
    // Switch controls come only from falling-edge flops. Both edges of a DAC
    // pulse then take the same clock path, which keeps their delays matched.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            mode <= MODE_WAIT;
            count <= 6'd0;
            probe <= 5'd0;
            code <= 5'd0;
            half <= 1'b0;
            cal_done <= 1'b0;
            bs <= 1'b0;
            frame <= 1'b0;
            dac1 <= DUMP;
            dac2 <= DUMP;
            calc <= DUMP;
            steer <= DUMP;
            int1_rst <= 1'b1;
            int2_rst <= 1'b1;
            in_en <= 1'b0;
            cmp_eq <= 1'b1;
            ref_pre <= 1'b1;
        end else if (strobe) begin
            // Decision and pulse at T/4
            // The comparator's inputs are equalised only after its decision
            // is captured, so they settle for T/4 before the next strobe.
            ref_pre <= 1'b0;
            cmp_eq <= 1'b1;
            bs <= cmp;
            frame <= 1'b0;
            dac1 <= pulse1;
            dac2 <= pulse2;
            calc <= pulse_cal;
        end else begin
            // Dump and next step at 3T/4
            ref_pre <= 1'b0;
            cmp_eq <= 1'b0;
            frame <= 1'b1;
            dac1 <= DUMP;
            dac2 <= DUMP;
            calc <= DUMP;
            mode <= next_mode;
            count <= next_count;
            probe <= next_probe;
            code <= next_code;
            steer <= next_steer;
            int1_rst <= next_int1_rst;
            int2_rst <= next_int2_rst;
            in_en <= next_in_en;
            if (load) begin
                half <= 1'b1;
                cal_done <= 1'b1;
            end
        end
    end

endmodule
