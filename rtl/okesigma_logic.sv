// okesigma control logic

module okesigma_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic [4:0] code_in,
    input  logic       cmp,
    output logic       strobe,
    output logic       window,
    output logic       dac1_up_sel,
    output logic       dac1_dn_sel,
    output logic       dac2_up_sel,
    output logic       dac2_dn_sel,
    output logic       calc_up_sel,
    output logic       calc_dn_sel,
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

    // The comparator reads 1 when int1's three DAC1 pulses outweigh the
    // reference pulses, so A1 is above its target and the bit under test,
    // which adds capacitance, stays set.
    localparam logic CMP_KEEP = 1'b1;

    // Periods
    localparam int WAIT_PERIODS = 32;
    localparam int TRIAL_PERIODS = 21;
    // Both integrators are reset once more when the code is loaded, so that
    // conversion starts from zero states and not from the last trial's.
    localparam int START_PERIODS = 2;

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

    // Pulse kinds of a DAC group
    localparam logic [1:0] PULSE_NONE = 2'd0;
    localparam logic [1:0] PULSE_UP = 2'd1;
    localparam logic [1:0] PULSE_DN = 2'd2;
    localparam logic [1:0] PULSE_DATA = 2'd3;

    // Steering {straight, swap, dump}
    localparam logic [2:0] STRAIGHT = 3'b100;
    localparam logic [2:0] SWAP = 3'b010;
    localparam logic [2:0] DUMP = 3'b001;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic       phase;
    logic       decision;

    logic [1:0] mode, next_mode;
    logic [5:0] count, next_count;
    logic [4:0] probe, next_probe;
    logic [4:0] next_code;
    logic       load;

    logic [1:0] kind1, kind2, kind_cal;
    logic [1:0] next_kind1, next_kind2, next_kind_cal;
    logic [2:0] steer, next_steer;
    logic       next_int1_rst, next_int2_rst, next_in_en;

    assign {steer_straight, steer_swap, steer_dump} = steer;
    assign bs = decision;

    // Reset synchronizer
    // rst_n asserts the reset at once, and its release passes two rising
    // edges, so no flop on either edge sees it change near its clock.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Phase divider and strobe
    // phase is high from 0 to T/2. The strobe stays low while int2 is held
    // in reset, since those decisions are never read and a latch started
    // from a balanced input resolves late.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= 1'b0;
            strobe <= 1'b0;
        end else begin
            phase <= !phase;
            strobe <= !phase && !int2_rst;
        end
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
                    next_code = ((decision == CMP_KEEP) ? code : (code & ~probe)) | (probe >> 1);
                    if (probe == 5'b00001) begin
                        next_mode = MODE_RUN;
                        load = 1'b1;
                    end
                end
            end

            default: begin
                next_count = (count < 6'(START_PERIODS)) ? count + 6'd1 : count;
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
                next_int1_rst = next_count < 6'(START_PERIODS);
                next_int2_rst = next_count < 6'(START_PERIODS);
                next_steer = STRAIGHT;
                next_in_en = 1'b1;
            end

            default: ;
        endcase
    end

    // Pulse kinds for the slot from T/4 to 3T/4
    always_comb begin
        next_kind1 = PULSE_NONE;
        next_kind2 = PULSE_NONE;
        next_kind_cal = PULSE_NONE;

        case (mode)
            MODE_SEARCH: begin
                if (count >= 6'(INTEGRATE_UP) && count < 6'(COMPARE_STRAIGHT)) begin
                    next_kind1 = PULSE_UP;
                end
                if (count >= 6'(INTEGRATE_DN) && count < 6'(COMPARE_SWAP)) begin
                    next_kind1 = PULSE_DN;
                end
                if ((count >= 6'(COMPARE_STRAIGHT) && count < 6'(RESET_INT1)) ||
                    (count >= 6'(COMPARE_SWAP) && count < 6'(DECIDE))) begin
                    next_kind2 = PULSE_DN;
                    next_kind_cal = PULSE_DN;
                end
            end

            MODE_RUN: begin
                if (count >= 6'(START_PERIODS)) begin
                    next_kind1 = PULSE_DATA;
                    next_kind2 = PULSE_DATA;
                end
            end

            default: ;
        endcase
    end

    // Rail selects
    // They change only at T/4, after the decision flop. The rail gates open
    // them with the window a kit delay cell later, so each rail rises from
    // zero on the window's edge whatever the previous decision was. The
    // window opens only in periods that pulse a DAC, so the delay cell and
    // the rail gates rest through the wait and the trials' quiet steps.
    always_comb begin
        dac1_up_sel = (kind1 == PULSE_UP) || (kind1 == PULSE_DATA && !decision);
        dac1_dn_sel = (kind1 == PULSE_DN) || (kind1 == PULSE_DATA && decision);
        dac2_up_sel = (kind2 == PULSE_UP) || (kind2 == PULSE_DATA && !decision);
        dac2_dn_sel = (kind2 == PULSE_DN) || (kind2 == PULSE_DATA && decision);
        calc_up_sel = (kind_cal == PULSE_UP);
        calc_dn_sel = (kind_cal == PULSE_DN);
    end

    // Decision flop, the only one that captures cmp
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            decision <= 1'b0;
        else if (phase)
            decision <= cmp;
    end

    // Falling-edge registers
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode <= MODE_WAIT;
            count <= 6'd0;
            probe <= 5'd0;
            code <= 5'd0;
            half <= 1'b0;
            cal_done <= 1'b0;
            frame <= 1'b0;
            window <= 1'b0;
            kind1 <= PULSE_NONE;
            kind2 <= PULSE_NONE;
            kind_cal <= PULSE_NONE;
            steer <= DUMP;
            int1_rst <= 1'b1;
            int2_rst <= 1'b1;
            in_en <= 1'b0;
            cmp_eq <= 1'b1;
            ref_pre <= 1'b1;
        end else if (phase) begin
            // Decision and pulse at T/4
            // The comparator's inputs are equalised only after its decision
            // is captured, so they settle for T/4 before the next strobe.
            ref_pre <= 1'b0;
            cmp_eq <= 1'b1;
            frame <= 1'b0;
            window <= (next_kind1 != PULSE_NONE) || (next_kind2 != PULSE_NONE) || (next_kind_cal != PULSE_NONE);
            kind1 <= next_kind1;
            kind2 <= next_kind2;
            kind_cal <= next_kind_cal;
        end else begin
            // Dump and next step at 3T/4
            ref_pre <= 1'b0;
            cmp_eq <= 1'b0;
            frame <= 1'b1;
            window <= 1'b0;
            mode <= next_mode;
            count <= next_count;
            probe <= next_probe;
            code <= next_code;
            steer <= next_steer;
            int1_rst <= next_int1_rst;
            int2_rst <= next_int2_rst;
            in_en <= next_in_en;
            if (load)
                half <= 1'b1;
            if (next_mode == MODE_RUN && next_count >= 6'(START_PERIODS))
                cal_done <= 1'b1;
        end
    end

endmodule
