* okesigma DAC rail gates

* The window delay must outlast the decision flop's clock-to-output and the
* select gates at every corner, so the selects settle before the rails open.
.subckt okesigma_rails window dac1_up_sel dac1_dn_sel dac2_up_sel dac2_dn_sel calc_up_sel calc_dn_sel
+ dac1_up dac1_dn dac1_dump dac2_up dac2_dn dac2_dump calc_up calc_dn calc_dump vddd vss
xwindow_delay window_delayed window vddd vss sg13g2_dlygate4sd3_1

* DAC1 rails
xdac1_up_gate dac1_up dac1_up_sel window_delayed vddd vss sg13g2_and2_1
xdac1_dn_gate dac1_dn dac1_dn_sel window_delayed vddd vss sg13g2_and2_1
xdac1_dump_gate dac1_dump dac1_up_sel dac1_dn_sel window_delayed vddd vss sg13g2_o21ai_1

* DAC2 rails
xdac2_up_gate dac2_up dac2_up_sel window_delayed vddd vss sg13g2_and2_1
xdac2_dn_gate dac2_dn dac2_dn_sel window_delayed vddd vss sg13g2_and2_1
xdac2_dump_gate dac2_dump dac2_up_sel dac2_dn_sel window_delayed vddd vss sg13g2_o21ai_1

* calibration cell rails
xcalc_up_gate calc_up calc_up_sel window_delayed vddd vss sg13g2_and2_1
xcalc_dn_gate calc_dn calc_dn_sel window_delayed vddd vss sg13g2_and2_1
xcalc_dump_gate calc_dump calc_up_sel calc_dn_sel window_delayed vddd vss sg13g2_o21ai_1
.ends okesigma_rails
