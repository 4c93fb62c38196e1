// Calibration and conversion testbench

`timescale 1ns/1fs

module tb_calibration;

    localparam real PERIOD = 78.125;
    localparam real QUARTER = PERIOD / 4.0;
    localparam real SETTLE = 2.0;
    // rail edges after the clock, from the cell models' delays
    localparam real RAIL_DELAY = 0.46 + 0.17;
    localparam real DUMP_DELAY = 0.46 + 0.15;
    localparam real PHASE_TOLERANCE = 0.001;
    // rst_n's release passes two rising edges of the synchronizer
    localparam int SYNC_EDGES = 2;

    localparam int WAIT_PERIODS = 32;
    localparam int TRIAL_PERIODS = 21;
    localparam int TRIALS = 5;
    localparam int START_PERIODS = 2;
    localparam int RUN_PERIODS = 512;
    localparam int RUN_SETTLE = 32;
    localparam real BS_TOLERANCE = 0.01;

    // Plant constants, in 0.76 uA units
    localparam real DAC1_UNITS = 32.0;
    localparam real DAC2_UNITS = 6.0;
    localparam real CALC_UNITS = 6.0;
    // One code step is 1.75% of typical C, so the fixed part is about 43 steps
    localparam real CAP_OFFSET = 43.0;
    localparam real INT1_INPUT_OFFSET = 0.3;
    localparam real INT1_OUTPUT_OFFSET = 0.4;

    // Switch states
    localparam int DUMP = 0;
    localparam int UP = 1;
    localparam int DN = 2;
    localparam int STRAIGHT = 1;
    localparam int SWAP = 2;

    // Modes
    localparam int MODE_WAIT = 0;
    localparam int MODE_SEARCH = 1;
    localparam int MODE_RUN = 2;

    // Trial table, one row a step
    int step_periods [7] = '{2, 3, 5, 2, 3, 5, 1};
    int step_int1_rst [7] = '{1, 0, 0, 1, 0, 0, 0};
    int step_int2_rst [7] = '{1, 1, 0, 0, 0, 0, 0};
    int step_steer [7] = '{DUMP, DUMP, STRAIGHT, DUMP, DUMP, SWAP, DUMP};
    int step_dac1 [7] = '{DUMP, UP, DUMP, DUMP, DN, DUMP, DUMP};
    int step_dac2 [7] = '{DUMP, DUMP, DN, DUMP, DUMP, DN, DUMP};

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_en = 1'b0;
    logic [4:0] code_in = 5'd0;
    logic cmp = 1'b0;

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

    int failures = 0;
    bit running = 1'b0;
    bit use_cal;
    int target;
    logic [4:0] preset;
    real input_level;

    int rise_count;
    int period;
    real origin;
    bit origin_set;
    real last_rise = -1.0;
    real last_fall = -1.0;
    real last_quarter_fall = -1.0;
    int cal_done_period;
    int load_period;
    int pulses1, pulses2, pulses_cal;
    int bs_ones, bs_samples;

    // Plant state
    real x1, x2;
    bit held_in_en, held_int1_rst, held_int2_rst;
    int held_steer, held_dac1, held_dac2, held_calc;

    // Clock, 25.6 MHz
    always #(QUARTER) clk = !clk;

    task automatic fail(input string message);
        failures++;
        if (failures <= 30)
            $display("FAIL %t period %0d: %s", $realtime, period, message);
    endtask

    function automatic int group_state(input logic up, input logic dn, input logic dump);
        if ({up, dn, dump} == 3'b100) return UP;
        if ({up, dn, dump} == 3'b010) return DN;
        if ({up, dn, dump} == 3'b001) return DUMP;
        return -1;
    endfunction

    function automatic int steer_state();
        if ({steer_straight, steer_swap, steer_dump} == 3'b100) return STRAIGHT;
        if ({steer_straight, steer_swap, steer_dump} == 3'b010) return SWAP;
        if ({steer_straight, steer_swap, steer_dump} == 3'b001) return DUMP;
        return -1;
    endfunction

    // Expected schedule
    // Periods are counted on the 3T/4 falling edges after the logic leaves
    // reset, two rising edges after rst_n rises. The first such edge starts
    // period 1, so periods 1 to 32 are the wait, trial k (0 to 4) takes
    // periods 33 + 21k to 53 + 21k, and the code is loaded on the edge that
    // starts period 138. Both integrators are then reset for two periods,
    // and cal_done rises on the edge that starts period 140. Any time between
    // release and the first 3T/4 edge is period 0 and counts as wait.
    function automatic int mode_of(input int p);
        if (p <= WAIT_PERIODS) return MODE_WAIT;
        if (use_cal && p <= WAIT_PERIODS + TRIALS * TRIAL_PERIODS) return MODE_SEARCH;
        return MODE_RUN;
    endfunction

    // conversion's first periods, with both integrators reset once more
    function automatic bit starting(input int p);
        return mode_of(p) == MODE_RUN && p < load_period + START_PERIODS;
    endfunction

    function automatic int trial_of(input int p);
        return (p - WAIT_PERIODS - 1) / TRIAL_PERIODS;
    endfunction

    function automatic int row_of(input int p);
        int offset;
        int row;
        offset = (p - WAIT_PERIODS - 1) % TRIAL_PERIODS;
        row = 0;
        while (offset >= step_periods[row]) begin
            offset -= step_periods[row];
            row++;
        end
        return row;
    endfunction

    function automatic logic [4:0] code_of(input int p);
        int bit_index;
        logic [4:0] kept;
        case (mode_of(p))
            MODE_WAIT: return 5'd0;
            MODE_SEARCH: begin
                bit_index = 4 - trial_of(p);
                kept = 5'(target) & (5'b11111 << (bit_index + 1));
                return kept | (5'd1 << bit_index);
            end
            default: return use_cal ? 5'(target) : preset;
        endcase
    endfunction

    function automatic int expected_dac1(input int p, input logic decision);
        case (mode_of(p))
            MODE_SEARCH: return step_dac1[row_of(p)];
            MODE_RUN: return starting(p) ? DUMP : (decision ? DN : UP);
            default: return DUMP;
        endcase
    endfunction

    function automatic int expected_dac2(input int p, input logic decision);
        case (mode_of(p))
            MODE_SEARCH: return step_dac2[row_of(p)];
            MODE_RUN: return starting(p) ? DUMP : (decision ? DN : UP);
            default: return DUMP;
        endcase
    endfunction

    function automatic int expected_calc(input int p);
        if (mode_of(p) == MODE_SEARCH) return step_dac2[row_of(p)];
        return DUMP;
    endfunction

    // Check the groups and static controls
    task automatic check_one_hot();
        if (group_state(dac1_up, dac1_dn, dac1_dump) < 0) fail("DAC1 group not one-hot");
        if (group_state(dac2_up, dac2_dn, dac2_dump) < 0) fail("DAC2 group not one-hot");
        if (group_state(calc_up, calc_dn, calc_dump) < 0) fail("calibration cell group not one-hot");
        if (steer_state() < 0) fail("steering not one-hot");
    endtask

    task automatic check_steps(input int p);
        int mode;
        int row;
        mode = mode_of(p);
        case (mode)
            MODE_WAIT: begin
                if (int1_rst !== 1'b1 || int2_rst !== 1'b1) fail("integrators not in reset during the wait");
                if (steer_state() != DUMP) fail("steering not on dump during the wait");
            end
            MODE_SEARCH: begin
                row = row_of(p);
                if (int1_rst !== 1'(step_int1_rst[row])) fail($sformatf("int1_rst wrong in step %0d", row));
                if (int2_rst !== 1'(step_int2_rst[row])) begin
                    if (row == 1) fail("int2_rst released during the first int1 integrate");
                    else fail($sformatf("int2_rst wrong in step %0d", row));
                end
                if (steer_state() != step_steer[row]) begin
                    if (row == 2) fail("first compare does not steer straight");
                    else if (row == 5) fail("second compare does not steer swapped");
                    else fail($sformatf("steering not on dump in step %0d", row));
                end
            end
            default: begin
                if (int1_rst !== starting(p) || int2_rst !== starting(p))
                    fail(starting(p) ? "integrators not reset as conversion starts" : "integrator reset closed in conversion");
                if (steer_state() != STRAIGHT) fail("steering not straight in conversion");
            end
        endcase
        if (in_en !== (mode == MODE_RUN)) fail("in_en wrong");
        if (half !== (mode == MODE_RUN)) fail("half wrong");
        if (cal_done !== (mode == MODE_RUN && !starting(p))) fail("cal_done wrong");
        if (code !== code_of(p)) fail($sformatf("code %b, expected %b", code, code_of(p)));
    endtask

    task automatic check_groups(input int dac1, input int dac2, input int calc);
        if (group_state(dac1_up, dac1_dn, dac1_dump) != dac1) fail($sformatf("DAC1 state %b%b%b", dac1_up, dac1_dn, dac1_dump));
        if (group_state(dac2_up, dac2_dn, dac2_dump) != dac2) fail($sformatf("DAC2 state %b%b%b", dac2_up, dac2_dn, dac2_dump));
        if (group_state(calc_up, calc_dn, calc_dump) != calc) fail($sformatf("calibration cell state %b%b%b", calc_up, calc_dn, calc_dump));
    endtask

    function automatic int pulse_count(input int state);
        return (state == DUMP) ? 0 : 1;
    endfunction

    // Edge checks
    always @(posedge clk) begin
        if (running) begin
            last_rise = $realtime;
            rise_count++;
            if (rise_count == 1) begin
                origin = $realtime;
                origin_set = 1'b1;
            end
            #(SETTLE);
            if (rise_count >= 0) begin
                if (strobe !== 1'(rise_count % 2 == 1 && int2_rst === 1'b0)) fail("strobe out of phase");
                check_one_hot();
            end
        end
    end

    always @(negedge clk) begin
        logic sampled;
        if (running && rise_count >= 0) begin
            last_fall = $realtime;
            sampled = cmp;
            if (rise_count % 2 == 1) begin
                last_quarter_fall = $realtime;
                #(SETTLE);
                if (strobe !== !int2_rst) fail("strobe at T/4 does not follow int2's reset");
                if (frame !== 1'b0) fail("frame high after T/4");
                if (bs !== sampled) fail("bs is not the decision taken at T/4");
                check_one_hot();
                check_groups(expected_dac1(period, bs), expected_dac2(period, bs), expected_calc(period));
                check_steps(period);
            end else begin
                period++;
                #(SETTLE);
                if (strobe !== 1'b0) fail("strobe high at 3T/4");
                if (frame !== 1'b1) fail("frame low after 3T/4");
                check_one_hot();
                check_groups(DUMP, DUMP, DUMP);
                check_steps(period);
                if (pulses1 != pulse_count(expected_dac1(period - 1, 1'b0))) fail($sformatf("%0d DAC1 pulses in a period", pulses1));
                if (pulses2 != pulse_count(expected_dac2(period - 1, 1'b0))) fail($sformatf("%0d DAC2 pulses in a period", pulses2));
                if (pulses_cal != pulse_count(expected_calc(period - 1))) fail($sformatf("%0d calibration cell pulses in a period", pulses_cal));
                pulses1 = 0;
                pulses2 = 0;
                pulses_cal = 0;
                if (mode_of(period) == MODE_RUN && period > cal_done_period + RUN_SETTLE) begin
                    bs_samples++;
                    if (bs) bs_ones++;
                end
            end
        end
    end

    // Pulse counts
    always @(posedge dac1_up or posedge dac1_dn) if (running) pulses1++;
    always @(posedge dac2_up or posedge dac2_dn) if (running) pulses2++;
    always @(posedge calc_up or posedge calc_dn) if (running) pulses_cal++;

    // Edge placement
    function automatic real phase_of(input real t);
        real offset;
        offset = t - origin;
        return offset - PERIOD * $floor(offset / PERIOD);
    endfunction

    task automatic check_phase(input real expected, input string name);
        real phase;
        if (running && origin_set) begin
            phase = phase_of($realtime);
            if (phase < expected - PHASE_TOLERANCE || phase > expected + PHASE_TOLERANCE)
                fail($sformatf("%s at %.3f ns into the period", name, phase));
        end
    endtask

    // Each rail opens and closes a window delay and one gate after the
    // T/4 and 3T/4 edges, whatever the decision.
    always @(negedge dac1_dump) check_phase(QUARTER + DUMP_DELAY, "DAC1 pulse start");
    always @(posedge dac1_dump) check_phase(3.0 * QUARTER + DUMP_DELAY, "DAC1 pulse end");
    always @(negedge dac2_dump) check_phase(QUARTER + DUMP_DELAY, "DAC2 pulse start");
    always @(posedge dac2_dump) check_phase(3.0 * QUARTER + DUMP_DELAY, "DAC2 pulse end");
    always @(negedge calc_dump) check_phase(QUARTER + DUMP_DELAY, "calibration cell pulse start");
    always @(posedge calc_dump) check_phase(3.0 * QUARTER + DUMP_DELAY, "calibration cell pulse end");
    always @(posedge dac1_up or posedge dac1_dn or posedge dac2_up or posedge dac2_dn or posedge calc_up or posedge calc_dn)
        check_phase(QUARTER + RAIL_DELAY, "rail rise");
    always @(negedge dac1_up or negedge dac1_dn or negedge dac2_up or negedge dac2_dn or negedge calc_up or negedge calc_dn)
        check_phase(3.0 * QUARTER + RAIL_DELAY, "rail fall");
    always @(posedge frame) check_phase(3.0 * QUARTER, "frame rise");
    always @(negedge frame) check_phase(QUARTER, "frame fall");
    always @(posedge cmp_eq) check_phase(QUARTER, "comparator equalise start");
    always @(negedge cmp_eq) check_phase(3.0 * QUARTER, "comparator equalise end");
    always @(posedge ref_pre) if (running) fail("reference precharge rose outside reset");

    // Only falling edges may move the registered outputs
    wire [17:0] falling_outputs = {window, int1_rst, int2_rst, steer_straight, steer_swap, steer_dump,
                                   in_en, code, half, bs, frame, cal_done, cmp_eq, ref_pre};
    wire [5:0] selects = {dac1_up_sel, dac1_dn_sel, dac2_up_sel, dac2_dn_sel, calc_up_sel, calc_dn_sel};

    always @(falling_outputs) begin
        if (running && $realtime != last_fall) fail("registered output changed away from a falling clock edge");
    end

    // The selects may move only at T/4, while the delayed window is low
    always @(selects) begin
        if (running && $realtime != last_quarter_fall) fail("rail select changed away from the T/4 edge");
    end

    always @(strobe) begin
        if (running && $realtime != last_rise) fail("strobe changed away from a rising clock edge");
    end

    always @(posedge strobe) begin
        if (running && int2_rst !== 1'b0) fail("strobe while int2 is in reset");
    end

    always @(posedge cal_done) if (running) cal_done_period = period;

    // Behavioural plant
    // Each quarter period is integrated with the switch states held at its
    // middle, so int2 sees int1's ramp exactly.
    function automatic real gain_of(input logic [4:0] c, input logic h);
        return (12.0 / (3.0 * DAC1_UNITS)) * (CAP_OFFSET + target + 0.5) / (CAP_OFFSET + c + 0.5 * h);
    endfunction

    function automatic real sign_of(input int state);
        if (state == UP || state == STRAIGHT) return 1.0;
        if (state == DN || state == SWAP) return -1.0;
        return 0.0;
    endfunction

    task automatic integrate_quarter();
        real gain;
        real current1;
        real current2;
        real x1_start;
        gain = gain_of(code, half);
        x1_start = x1;
        current1 = (held_in_en ? input_level * DAC1_UNITS : 0.0)
                   + 2.0 * DAC1_UNITS * sign_of(held_dac1) + INT1_INPUT_OFFSET;
        if (held_int1_rst) x1 = 0.0;
        else x1 = x1 + gain * current1 / 4.0;
        current2 = sign_of(held_steer) * ((x1_start + x1) / 2.0 + INT1_OUTPUT_OFFSET)
                   + 2.0 * DAC2_UNITS * sign_of(held_dac2) + 2.0 * CALC_UNITS * sign_of(held_calc);
        if (held_int2_rst) x2 = 0.0;
        else x2 = x2 + gain * current2 / 4.0;
    endtask

    task automatic hold_switches();
        held_in_en = in_en;
        held_int1_rst = int1_rst;
        held_int2_rst = int2_rst;
        held_steer = steer_state();
        held_dac1 = group_state(dac1_up, dac1_dn, dac1_dump);
        held_dac2 = group_state(dac2_up, dac2_dn, dac2_dump);
        held_calc = group_state(calc_up, calc_dn, calc_dump);
        if (running && rise_count >= 0) check_one_hot();
    endtask

    always @(clk) begin
        if (running) begin
            integrate_quarter();
            #(QUARTER / 2.0);
            hold_switches();
        end
    end

    // Comparator, latched at the strobe rise
    always @(posedge strobe) if (running) cmp <= (x2 > 0.0);

    // One reset, release and run
    task automatic run_case(input bit with_cal, input logic [4:0] code_preset, input int code_target,
                            input real level, input real release_delay);
        int last_period;
        int expected_load;
        real mean_bs;
        real expected_bs;

        running = 1'b0;
        #(1.0);
        rst_n = 1'b0;
        use_cal = with_cal;
        cal_en = with_cal;
        preset = code_preset;
        code_in = code_preset;
        target = code_target;
        input_level = level;
        cmp = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
        rise_count = -SYNC_EDGES;
        period = 0;
        origin_set = 1'b0;
        cal_done_period = 1 << 30;
        pulses1 = 0;
        pulses2 = 0;
        pulses_cal = 0;
        bs_ones = 0;
        bs_samples = 0;

        repeat (4) @(posedge clk);
        #(SETTLE);
        if ({int1_rst, int2_rst, dac1_dump, dac2_dump, calc_dump, steer_dump} !== 6'b111111 ||
            {dac1_up, dac1_dn, dac2_up, dac2_dn, calc_up, calc_dn, steer_straight, steer_swap} !== 8'd0 ||
            {in_en, code, half, bs, frame, strobe, window, cal_done} !== 12'd0)
            fail("outputs not at their reset values");

        @(posedge clk);
        #(release_delay);
        hold_switches();
        running = 1'b1;
        rst_n = 1'b1;

        expected_load = with_cal ? WAIT_PERIODS + TRIALS * TRIAL_PERIODS + 1 : WAIT_PERIODS + 1;
        load_period = expected_load;
        last_period = expected_load + START_PERIODS + RUN_SETTLE + RUN_PERIODS;
        wait (period == expected_load + 2);
        code_in = ~code_preset;
        wait (period == last_period);
        #(SETTLE * 2.0);

        if (cal_done_period != expected_load + START_PERIODS)
            fail($sformatf("cal_done rose in period %0d, expected %0d", cal_done_period, expected_load + START_PERIODS));
        if (code !== (with_cal ? 5'(code_target) : code_preset))
            fail($sformatf("final code %b", code));
        if (half !== 1'b1) fail("half not set after loading");

        mean_bs = real'(bs_ones) / real'(bs_samples);
        expected_bs = (1.0 + level + INT1_INPUT_OFFSET / DAC1_UNITS) / 2.0;
        if (mean_bs < expected_bs - BS_TOLERANCE || mean_bs > expected_bs + BS_TOLERANCE)
            fail($sformatf("bitstream mean %.4f, expected %.4f", mean_bs, expected_bs));

        $display("cal_en=%0d target=%0d code_in=%b: code=%b half=%0d cal_done in period %0d, bs mean %.4f (expected %.4f), failures so far %0d",
                 with_cal, code_target, code_preset, code, half, cal_done_period, mean_bs, expected_bs, failures);
        running = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 3, " ns", 0);
        $display("tb_calibration: cal_done is expected in period %0d, counting the first 3T/4 edge after release as 1",
                 WAIT_PERIODS + TRIALS * TRIAL_PERIODS + 1 + START_PERIODS);

        // Calibration against several targets
        run_case(1'b1, 5'b00000, 0, 0.5, 5.0);
        run_case(1'b1, 5'b00000, 31, 0.5, 25.0);
        run_case(1'b1, 5'b11111, 5, -0.5, 5.0);
        run_case(1'b1, 5'b00000, 16, 0.5, 25.0);
        run_case(1'b1, 5'b10000, 15, 0.25, 5.0);
        run_case(1'b1, 5'b00000, 22, -0.25, 25.0);

        // Preset code
        run_case(1'b0, 5'b10101, 21, -0.5, 5.0);
        run_case(1'b0, 5'b01010, 10, 0.5, 25.0);

        $display("failures = %0d", failures);
        if (failures > 0) $fatal(1, "tb_calibration failed");
        $finish;
    end

endmodule
