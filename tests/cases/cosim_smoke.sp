okesigma logic through d_cosim, smoke run with the preset code

* Run it from a folder that holds the kit .spiceinit (with PDK=ihp-sg13g2),
* build/rtl/okesigma_cosim.vvp and a copy of spice/okesigma_rails.spice.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include okesigma_rails.spice

.param vdd = 1.2
.param period = 78.125n

* Supplies and stimulus
vddd vddd 0 {vdd}
vclk clk_a 0 pulse(0 {vdd} 0 200p 200p {period/4 - 200p} {period/2})
vrst rst_n_a 0 pwl(0 0 100n 0 100.2n {vdd})
vcal cal_en_a 0 0
vcmp cmp_a 0 0
vcode4 code_in4_a 0 {vdd}
vcode3 code_in3_a 0 0
vcode2 code_in2_a 0 {vdd}
vcode1 code_in1_a 0 0
vcode0 code_in0_a 0 {vdd}

* Both bridge thresholds sit at half supply. A gap between them would pass
* every edge through X, and Icarus would count two edges.
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 input_load=1e-15 t_rise=50p t_fall=50p)

abridge_in [code_in4_a code_in3_a code_in2_a code_in1_a code_in0_a cal_en_a cmp_a rst_n_a clk_a]
+ [code_in4 code_in3 code_in2 code_in1 code_in0 cal_en cmp rst_n clk] to_digital

* Logic, first node of each vector is its top bit
alogic [code_in4 code_in3 code_in2 code_in1 code_in0 cal_en cmp rst_n clk]
+ [strobe window dac1_up_sel dac1_dn_sel dac2_up_sel dac2_dn_sel calc_up_sel calc_dn_sel
+ int1_rst int2_rst steer_straight steer_swap steer_dump in_en
+ code4 code3 code2 code1 code0 half bs frame cal_done cmp_eq ref_pre] okesigma
.model okesigma d_cosim simulation="ivlng" sim_args=["build/rtl/okesigma_cosim.vvp"] delay=0.3e-9

* Outputs back to analog
abridge_out [strobe window dac1_up_sel dac1_dn_sel dac2_up_sel dac2_dn_sel calc_up_sel calc_dn_sel
+ frame cal_done code4 code3 code2 code1 code0 cmp_eq ref_pre]
+ [strobe_a window_a dac1_up_sel_a dac1_dn_sel_a dac2_up_sel_a dac2_dn_sel_a calc_up_sel_a calc_dn_sel_a
+ frame_a cal_done_a code4_a code3_a code2_a code1_a code0_a cmp_eq_a ref_pre_a] to_analog

* Kit rail gates, and kit buffers with a small load
xrails window_a dac1_up_sel_a dac1_dn_sel_a dac2_up_sel_a dac2_dn_sel_a calc_up_sel_a calc_dn_sel_a
+ dac1_up_b dac1_dn_b dac1_dump_b dac2_up dac2_dn dac2_dump calc_up calc_dn calc_dump vddd 0 okesigma_rails
xbuf_strobe strobe_b strobe_a vddd 0 sg13g2_buf_2
xbuf_frame frame_b frame_a vddd 0 sg13g2_buf_2
xbuf_cal_done cal_done_b cal_done_a vddd 0 sg13g2_buf_2
cload_strobe strobe_b 0 10f
cload_dac1_up dac1_up_b 0 10f
cload_dac1_dump dac1_dump_b 0 10f
cload_frame frame_b 0 10f
cload_cal_done cal_done_b 0 10f

.control
set num_threads=1
save v(clk_a) v(strobe_b) v(dac1_up_b) v(dac1_dn_b) v(dac1_dump_b) v(window_a) v(frame_b) v(cal_done_b)
+ v(code4_a) v(code3_a) v(code2_a) v(code1_a) v(code0_a) v(cmp_eq_a) v(ref_pre_a)
tran 20p 4u 0 50p

* Preset every result, so a failed measure shows as -1
let strobe_rise_a = -1
let strobe_rise_b = -1
let strobe_fall_b = -1
let frame_rise = -1
let cal_done_rise = -1
let up_rise = -1
let up_fall = -1
let up_before = -1
let window_rise = -1
let dump_fall = -1
let strobe_before = -1
let code_bits = -1
let eq_rise = -1
let eq_fall = -1
let pre_fall = -1
let pre_after = -1

meas tran strobe_rise_a when v(strobe_b)=0.6 rise=5
meas tran strobe_rise_b when v(strobe_b)=0.6 rise=6
meas tran strobe_fall_b when v(strobe_b)=0.6 fall=6
meas tran frame_rise when v(frame_b)=0.6 rise=1
meas tran cal_done_rise when v(cal_done_b)=0.6 rise=1
meas tran up_rise when v(dac1_up_b)=0.6 rise=1
meas tran up_fall when v(dac1_up_b)=0.6 fall=1
meas tran up_before max v(dac1_up_b) from=0 to=2.6u
meas tran window_rise when v(window_a)=0.6 rise=1 td=$&cal_done_rise
meas tran dump_fall when v(dac1_dump_b)=0.6 fall=1
meas tran strobe_before max v(strobe_b) from=0 to=$&cal_done_rise
meas tran eq_rise when v(cmp_eq_a)=0.6 rise=20
meas tran eq_fall when v(cmp_eq_a)=0.6 fall=20
meas tran pre_fall when v(ref_pre_a)=0.6 fall=1
meas tran pre_after max v(ref_pre_a) from=200n to=4u
meas tran c4 find v(code4_a) at=3.9u
meas tran c3 find v(code3_a) at=3.9u
meas tran c2 find v(code2_a) at=3.9u
meas tran c1 find v(code1_a) at=3.9u
meas tran c0 find v(code0_a) at=3.9u
let code_bits = 16*(c4 gt 0.6) + 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)

* Derived figures
let t = 78.125e-9
let strobe_period_ns = (strobe_rise_b - strobe_rise_a) * 1e9
let strobe_high_ns = (strobe_fall_b - strobe_rise_b) * 1e9
let cal_done_period = (cal_done_rise - frame_rise) / t + 1
let up_phase = up_rise - strobe_rise_a - t * floor((up_rise - strobe_rise_a) / t)
let dac1_up_phase_ns = up_phase * 1e9
let dac1_up_width_ns = (up_fall - up_rise) * 1e9
let dac1_up_after_cal_done_ns = (up_rise - cal_done_rise) * 1e9
let rail_delay_ns = (up_rise - window_rise) * 1e9
let dump_to_up_ns = (up_rise - dump_fall) * 1e9
let frame_rise_ns = frame_rise * 1e9
let cal_done_rise_ns = cal_done_rise * 1e9
let eq_phase = eq_rise - strobe_rise_a - t * floor((eq_rise - strobe_rise_a) / t)
let cmp_eq_phase_ns = eq_phase * 1e9
let cmp_eq_width_ns = (eq_fall - eq_rise) * 1e9
let ref_pre_fall_ns = pre_fall * 1e9

echo "strobe_period_ns = $&strobe_period_ns"
echo "strobe_high_ns = $&strobe_high_ns"
echo "frame_first_rise_ns = $&frame_rise_ns"
echo "cal_done_rise_ns = $&cal_done_rise_ns"
echo "cal_done_period = $&cal_done_period"
echo "dac1_up_max_before_cal_done_v = $&up_before"
echo "dac1_up_phase_ns = $&dac1_up_phase_ns"
echo "dac1_up_width_ns = $&dac1_up_width_ns"
echo "dac1_up_after_cal_done_ns = $&dac1_up_after_cal_done_ns"
echo "rail_delay_ns = $&rail_delay_ns"
echo "dump_to_up_ns = $&dump_to_up_ns"
echo "strobe_max_before_cal_done_v = $&strobe_before"
echo "code = $&code_bits"
echo "cmp_eq_phase_ns = $&cmp_eq_phase_ns"
echo "cmp_eq_width_ns = $&cmp_eq_width_ns"
echo "ref_pre_fall_ns = $&ref_pre_fall_ns"
echo "ref_pre_max_after_release_v = $&pre_after"
.endc

.end
