// okesigma logic for d_cosim

`timescale 1ps/1ps

// d_cosim maps the first node of each instance vector to the top bit.
// din[8:0]   = {code_in[4:0], cal_en, cmp, rst_n, clk}
// dout[24:0] = {strobe, dac1_up, dac1_dn, dac1_dump, dac2_up, dac2_dn, dac2_dump, calc_up, calc_dn, calc_dump, int1_rst, int2_rst, steer_straight, steer_swap, steer_dump, in_en, code[4:0], half, bs, frame, cal_done}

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
        .dac1_up(dout[23]),
        .dac1_dn(dout[22]),
        .dac1_dump(dout[21]),
        .dac2_up(dout[20]),
        .dac2_dn(dout[19]),
        .dac2_dump(dout[18]),
        .calc_up(dout[17]),
        .calc_dn(dout[16]),
        .calc_dump(dout[15]),
        .int1_rst(dout[14]),
        .int2_rst(dout[13]),
        .steer_straight(dout[12]),
        .steer_swap(dout[11]),
        .steer_dump(dout[10]),
        .in_en(dout[9]),
        .code(dout[8:4]),
        .half(dout[3]),
        .bs(dout[2]),
        .frame(dout[1]),
        .cal_done(dout[0])
    );

endmodule
