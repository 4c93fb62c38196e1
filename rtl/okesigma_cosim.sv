// okesigma logic for d_cosim

`timescale 1ps/1ps

// d_cosim maps the first node of each instance vector to the top bit.
// din[8:0]   = {code_in[4:0], cal_en, cmp, rst_n, clk}
// dout[26:0] = {strobe, dac1_up, dac1_dn, dac1_dump, dac2_up, dac2_dn, dac2_dump, calc_up, calc_dn, calc_dump, int1_rst, int2_rst, steer_straight, steer_swap, steer_dump, in_en, code[4:0], half, bs, frame, cal_done, cmp_eq, ref_pre}

module okesigma_cosim (
    input  wire [8:0]  din,
    output wire [26:0] dout
);

    okesigma_logic logic_core (
        .clk(din[0]),
        .rst_n(din[1]),
        .cmp(din[2]),
        .cal_en(din[3]),
        .code_in(din[8:4]),
        .strobe(dout[26]),
        .dac1_up(dout[25]),
        .dac1_dn(dout[24]),
        .dac1_dump(dout[23]),
        .dac2_up(dout[22]),
        .dac2_dn(dout[21]),
        .dac2_dump(dout[20]),
        .calc_up(dout[19]),
        .calc_dn(dout[18]),
        .calc_dump(dout[17]),
        .int1_rst(dout[16]),
        .int2_rst(dout[15]),
        .steer_straight(dout[14]),
        .steer_swap(dout[13]),
        .steer_dump(dout[12]),
        .in_en(dout[11]),
        .code(dout[10:6]),
        .half(dout[5]),
        .bs(dout[4]),
        .frame(dout[3]),
        .cal_done(dout[2]),
        .cmp_eq(dout[1]),
        .ref_pre(dout[0])
    );

endmodule
