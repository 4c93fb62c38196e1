// DAC rail gates

module okesigma_rails (
    input  logic window,
    input  logic dac1_up_sel,
    input  logic dac1_dn_sel,
    input  logic dac2_up_sel,
    input  logic dac2_dn_sel,
    input  logic calc_up_sel,
    input  logic calc_dn_sel,
    output logic dac1_up,
    output logic dac1_dn,
    output logic dac1_dump,
    output logic dac2_up,
    output logic dac2_dn,
    output logic dac2_dump,
    output logic calc_up,
    output logic calc_dn,
    output logic calc_dump
);

    logic window_delayed;

    // Window delay
    // It must outlast the decision flop's clock-to-output and the select
    // gates at every corner, so that the selects settle before the rails open.
    sg13g2_dlygate4sd3_1 window_delay (.X(window_delayed), .A(window));

    // DAC1 rails
    sg13g2_and2_1 dac1_up_gate (.X(dac1_up), .A(dac1_up_sel), .B(window_delayed));
    sg13g2_and2_1 dac1_dn_gate (.X(dac1_dn), .A(dac1_dn_sel), .B(window_delayed));
    sg13g2_o21ai_1 dac1_dump_gate (.Y(dac1_dump), .A1(dac1_up_sel), .A2(dac1_dn_sel), .B1(window_delayed));

    // DAC2 rails
    sg13g2_and2_1 dac2_up_gate (.X(dac2_up), .A(dac2_up_sel), .B(window_delayed));
    sg13g2_and2_1 dac2_dn_gate (.X(dac2_dn), .A(dac2_dn_sel), .B(window_delayed));
    sg13g2_o21ai_1 dac2_dump_gate (.Y(dac2_dump), .A1(dac2_up_sel), .A2(dac2_dn_sel), .B1(window_delayed));

    // Calibration cell rails
    sg13g2_and2_1 calc_up_gate (.X(calc_up), .A(calc_up_sel), .B(window_delayed));
    sg13g2_and2_1 calc_dn_gate (.X(calc_dn), .A(calc_dn_sel), .B(window_delayed));
    sg13g2_o21ai_1 calc_dump_gate (.Y(calc_dump), .A1(calc_up_sel), .A2(calc_dn_sel), .B1(window_delayed));

endmodule
