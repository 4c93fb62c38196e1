// okesigma logic for d_cosim

`timescale 1ps/1ps

// d_cosim maps the first node of each instance vector to the top bit.
// din[8:0]   = {code_in[4:0], cal_en, cmp, rst_n, clk}
// dout[24:0] = {strobe, window, dac1_up_sel, dac1_dn_sel, dac2_up_sel, dac2_dn_sel, calc_up_sel, calc_dn_sel, int1_rst, int2_rst, steer_straight, steer_swap, steer_dump, in_en, code[4:0], half, bs, frame, cal_done, cmp_eq, ref_pre}

module okesigma_cosim (
    input  wire [8:0]  din,
    output wire [24:0] dout
);

    okesigma_logic logic_core (
        .clk(din[0]),
        .rst_n(din[1]),
        .cmp(din[2]),
        .cal_en(din[3]),
        .code_in(din[8:4]),
        .strobe(dout[24]),
        .window(dout[23]),
        .dac1_up_sel(dout[22]),
        .dac1_dn_sel(dout[21]),
        .dac2_up_sel(dout[20]),
        .dac2_dn_sel(dout[19]),
        .calc_up_sel(dout[18]),
        .calc_dn_sel(dout[17]),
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
