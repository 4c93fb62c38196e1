* okesigma analog core

.subckt okesigma vdda vddd vss inp inn vcm vref
+ strobe window dac1_up_sel dac1_dn_sel dac2_up_sel dac2_dn_sel calc_up_sel calc_dn_sel
+ int1_rst int2_rst steer_straight steer_swap steer_dump in_en code0 code1 code2 code3 code4 half
+ cmp_eq ref_pre cmp

* bias and reference
xbias vdda vss vbp vbpc vbn vbnc icmp vbnc_int vbpr bias
xref vdda vss vref gp gpc vbpr vbpc vbn vbnc vr vr ref_pre_a ref_pre_b ref
xdac vdda vss vbn gp gpc p1 n1 p2 n2 pc nc dac_array

* first integrator with its bank
xin inp inn x1p x1n in_en_a vss input
xint1 vdda vss x1p x1n o1p o1n vbp vbpc vbnc_int int1_rst_a vcm vdump
+ code0_a code1_a code2_a code3_a code4_a half_a int1

* int1 steering into int2
* The mirror outputs sink current, so o1n carries the positive sense into x2p.
xsteer o1n o1p x2p x2n vdump steer_straight_a steer_swap_a steer_dump_a vss int1_steer

* second integrator with its bank
xint2 vdda vss x2p x2n o2p o2n vbp vbpc vbnc_int int2_rst_a
+ code0_a code1_a code2_a code3_a code4_a half_a int2

* comparator, inputs crossed as at the steering
xcmp vdda vddd vss o2n o2p icmp strobe_a cmp_eq_a cmp_eq_b cmp comparator

* DAC steering
xsw1 vdda vss p1 n1 x1p x1n vdump gp_dac1_up gp_dac1_dn gp_dac1_dump gn_dac1_up gn_dac1_dn gn_dac1_dump dac_switch
xsw2 vdda vss p2 n2 x2p x2n vdump gp_dac2_up gp_dac2_dn gp_dac2_dump gn_dac2_up gn_dac2_dn gn_dac2_dump dac_switch
xswc vdda vss pc nc x2p x2n vdump gp_calc_up gp_calc_dn gp_calc_dump gn_calc_up gn_calc_dn gn_calc_dump dac_switch

* switch drivers
xdr1u vdda vss dac1_up_a gn_dac1_up gp_dac1_up dac_driver
xdr1d vdda vss dac1_dn_a gn_dac1_dn gp_dac1_dn dac_driver
xdr1z vdda vss dac1_dump_a gn_dac1_dump gp_dac1_dump dac_driver
xdr2u vdda vss dac2_up_a gn_dac2_up gp_dac2_up dac_driver
xdr2d vdda vss dac2_dn_a gn_dac2_dn gp_dac2_dn dac_driver
xdr2z vdda vss dac2_dump_a gn_dac2_dump gp_dac2_dump dac_driver
xdrcu vdda vss calc_up_a gn_calc_up gp_calc_up dac_driver
xdrcd vdda vss calc_dn_a gn_calc_dn gp_calc_dn dac_driver
xdrcz vdda vss calc_dump_a gn_calc_dump gp_calc_dump dac_driver

* DAC rail gates and their level shifters
* The rails are kit cells of the logic, simulated here as cells: a zero-delay
* gate in d_cosim would hide the race between the window and the decision.
* Each rail's shifter sees a real 1.2 V driver, so the pulse skew is real.
xrails window dac1_up_sel dac1_dn_sel dac2_up_sel dac2_dn_sel calc_up_sel calc_dn_sel
+ dac1_up dac1_dn dac1_dump dac2_up dac2_dn dac2_dump calc_up calc_dn calc_dump vddd vss okesigma_rails
xls14 vdda vddd vss dac1_up dac1_up_a dac1_up_b level_shifter
xls15 vdda vddd vss dac1_dn dac1_dn_a dac1_dn_b level_shifter
xls16 vdda vddd vss dac1_dump dac1_dump_a dac1_dump_b level_shifter
xls17 vdda vddd vss dac2_up dac2_up_a dac2_up_b level_shifter
xls18 vdda vddd vss dac2_dn dac2_dn_a dac2_dn_b level_shifter
xls19 vdda vddd vss dac2_dump dac2_dump_a dac2_dump_b level_shifter
xls20 vdda vddd vss calc_up calc_up_a calc_up_b level_shifter
xls21 vdda vddd vss calc_dn calc_dn_a calc_dn_b level_shifter
xls22 vdda vddd vss calc_dump calc_dump_a calc_dump_b level_shifter

* strobe and equaliser through kit buffers and level shifters
xcl01 vdda vddd vss strobe strobe_a strobe_b logic_port
xcl11 vdda vddd vss cmp_eq cmp_eq_a cmp_eq_b logic_port

* level shifters of the controls that hold still during conversion
xls01 vdda vddd vss int1_rst int1_rst_a int1_rst_b level_shifter
xls02 vdda vddd vss int2_rst int2_rst_a int2_rst_b level_shifter
xls03 vdda vddd vss steer_straight steer_straight_a steer_straight_b level_shifter
xls04 vdda vddd vss steer_swap steer_swap_a steer_swap_b level_shifter
xls05 vdda vddd vss steer_dump steer_dump_a steer_dump_b level_shifter
xls06 vdda vddd vss in_en in_en_a in_en_b level_shifter
xls07 vdda vddd vss code0 code0_a code0_b level_shifter
xls08 vdda vddd vss code1 code1_a code1_b level_shifter
xls09 vdda vddd vss code2 code2_a code2_b level_shifter
xls10 vdda vddd vss code3 code3_a code3_b level_shifter
xls11 vdda vddd vss code4 code4_a code4_b level_shifter
xls12 vdda vddd vss half half_a half_b level_shifter
xls13 vdda vddd vss ref_pre ref_pre_a ref_pre_b level_shifter
.ends okesigma

.subckt logic_port vdda vddd vss in out out_n
xbuf mid in vddd vss sg13g2_buf_2
xls vdda vddd vss mid out out_n level_shifter
.ends logic_port
