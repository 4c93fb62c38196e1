okesigma DAC pulse skew and intersymbol charge

* supplies and reference
* The deck starts from a supply ramp with the reference precharged, as after
* reset, because a direct operating point failed at ff_hot and at 1.08 V logic.
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 {vddd}
Vref_src vref_pad 0 1.2
Rref_src vref_pad vref 1k
Cpin_vref vref 0 1p

* clock through 100 Ohm, rising at the period start and at T/2
Vclk clk_source 0 pulse(0 {vddd} 0 200p 200p 19.33125n 39.0625n)
Rclk clk_source clk 100
Xclk_inv clk_fall clk vddd 0 sg13g2_inv_1

* Decisions, one a period, changing at the period start so that both
* falling edges of a period capture the same bit. Periods -1 to 14 from
* 4.0625 us: 1 0 1 0 1 0 0 1 1 0 0 1 1 0 1 0, which holds every two-bit
* sequence at least twice after the alternating start.
Vdecide decide_source 0 PWL(0 {vddd} 4.0625u {vddd} 4.0626u 0 4.140625u 0 4.140725u {vddd}
+ 4.21875u {vddd} 4.21885u 0 4.296875u 0 4.296975u {vddd} 4.375u {vddd} 4.3751u 0 4.53125u 0
+ 4.53135u {vddd} 4.6875u {vddd} 4.6876u 0 4.84375u 0 4.84385u {vddd} 5u {vddd} 5.0001u 0
+ 5.078125u 0 5.078225u {vddd} 5.15625u {vddd} 5.15635u 0)
Rdecide decide_source decide 100

* flops held in reset until the start of period -1
Vreset reset_source 0 PWL(0 0 3.986375u 0 3.986575u {vddd})
Rreset reset_source reset_n 100

* logic: decision flop, window flop and select gates
* The decision flop captures on the falling clock. The select gate stands
* for the logic's select gate between the flop and the rail gates.
Xdecision decision decision_n clk_fall decide reset_n vddd 0 sg13g2_dfrbp_1
Xwindow window window_n clk_fall window_n reset_n vddd 0 sg13g2_dfrbp_1
Xsel_up up_sel decision_n data_mode vddd 0 sg13g2_and2_1
Xsel_dn dn_sel decision data_mode vddd 0 sg13g2_and2_1
Vdata data_mode 0 {vddd}
Vidle idle 0 0

* rail gates of all three groups, so the window delay sees the core's load
Xrails window up_sel dn_sel idle idle idle idle
+ up dn dump dac2_up dac2_dn dac2_dump calc_up calc_dn calc_dump vddd 0 okesigma_rails

* control paths
Xls_up vdda vddd 0 up up_a up_b level_shifter
Xls_dn vdda vddd 0 dn dn_a dn_b level_shifter
Xls_dump vdda vddd 0 dump dump_a dump_b level_shifter
Xdrv_up vdda 0 up_a gn_up gp_up dac_driver
Xdrv_dn vdda 0 dn_a gn_dn gp_dn dac_driver
Xdrv_dump vdda 0 dump_a gn_dump gp_dump dac_driver

* static controls: bank at code 15 with the half element, int2 held in reset
Vhigh high 0 PWL(0 0 1u {vdd})
Vlow low 0 0

* reference precharge until the end of the ramp
Vpre pre_source 0 PWL(0 {vddd} 1u {vddd} 1.0002u 0)
Rpre pre_source pre_logic_in 100
Xbuf_pre pre_logic pre_logic_in vddd 0 sg13g2_buf_2
Xls_pre vdda vddd 0 pre_logic pre pre_n level_shifter

* bias, reference and the unit array
Xbias vdda 0 vbp vbpc vbn vbnc icmp vbnc_int vbpr bias
Xref vdda 0 vref gp gpc vbpr vbpc vbn vbnc vr vr pre pre_n ref
Xdac vdda 0 vbn gp gpc p1 n1 p2 n2 pc nc dac_array
Xicmp_load icmp icmp 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1

* DAC1 steering into int1 through ammeters
Xsw1 vdda 0 p1 n1 s1p s1n vdump gp_up gp_dn gp_dump gn_up gn_dn gn_dump dac_switch
Vm_p s1p x1p 0
Vm_n s1n x1n 0
Xsw2 vdda 0 p2 n2 x2p x2n vdump high high low low low high dac_switch
Xswc vdda 0 pc nc x2p x2n vdump high high low low low high dac_switch

* int1 with its input resistors and bank, into int2
Ecm cm_s 0 vcm 0 1
Rinp cm_s inp 100
Rinn cm_s inn 100
Xin inp inn x1p x1n high 0 input
Xint1 vdda 0 x1p x1n o1p o1n vbp vbpc vbnc_int low vcm vdump
+ high high high high low high int1
Xsteer o1n o1p x2p x2n vdump high low low 0 int1_steer
Xint2 vdda 0 x2p x2n o2p o2n vbp vbpc vbnc_int high
+ high high high high low high int2

.include $ROOT/spice/okesigma_rails.spice

.control
set num_threads=1
option method=gear reltol=1e-4
save i(Vm_p) i(Vm_n) v(p1) v(n1) v(x1p) v(x1n) v(window) v(decision)

* Limit the time step because the flat stretches otherwise end in a step too small at the next edge.
echo "skew: supply ramp, then sixteen periods from the logic's clock"
tran 5p 5.234375u 0 50p uic
rusage all

* Write the DAC1 currents from the start of period -1 for the post script.
set wr_singlescale
set wr_vecnames
let dac_p = i(Vm_p)
let dac_n = i(Vm_n)
wrdata skew.txt dac_p dac_n
echo "analysis_start_s = 3.984375e-06"

* source and int1 node levels while the second pulse is on
let ps_level = -1
let ns_level = -1
let node_level = -1
meas tran ps_level avg v(p1) from=4.1u to=4.12u
meas tran ns_level avg v(n1) from=4.1u to=4.12u
meas tran node_level avg v(x1p) from=4.1u to=4.12u
if (ps_level lt 0) or (ns_level lt 0) or (node_level lt 0)
  echo "skew: level measurement failed"
  quit 1
end
echo "p_source_v = $&ps_level"
echo "n_source_v = $&ns_level"
echo "int1_node_v = $&node_level"
.endc

.end
