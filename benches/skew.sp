okesigma DAC pulse skew

* supplies and reference
* The deck starts from a supply ramp with the reference precharged, as after
* reset, because a direct operating point failed at ff_hot and at 1.08 V logic.
Vdda vdda 0 PWL(0 0 1u {vdd})
Vddd vddd 0 {vddd}
Vref_src vref_pad 0 1.2
Rref_src vref_pad vref 1k
Cpin_vref vref 0 1p

* DAC1 pulses up in even periods and down in odd ones, so int1 stays centred
Vup up_source 0 PWL(0 0 19.43125n 0 19.63125n {vddd} 58.49375n {vddd} 58.69375n 0 156.25n 0) td=4u r=0
Vdn dn_source 0 PWL(0 0 97.55625n 0 97.75625n {vddd} 136.61875n {vddd} 136.81875n 0 156.25n 0) td=4u r=0
Vdump dump_source 0 PWL(0 {vddd} 19.43125n {vddd} 19.63125n 0 58.49375n 0 58.69375n {vddd}
+ 97.55625n {vddd} 97.75625n 0 136.61875n 0 136.81875n {vddd} 156.25n {vddd}) td=4u r=0
Rup up_source up_logic_in 100
Rdn dn_source dn_logic_in 100
Rdump dump_source dump_logic_in 100
Xbuf_up up_logic up_logic_in vddd 0 sg13g2_buf_2
Xbuf_dn dn_logic dn_logic_in vddd 0 sg13g2_buf_2
Xbuf_dump dump_logic dump_logic_in vddd 0 sg13g2_buf_2

* control paths
Xls_up vdda vddd 0 up_logic up up_n level_shifter
Xls_dn vdda vddd 0 dn_logic dn dn_n level_shifter
Xls_dump vdda vddd 0 dump_logic dump dump_n level_shifter
Xdrv_up vdda 0 up gn_up gp_up dac_driver
Xdrv_dn vdda 0 dn gn_dn gp_dn dac_driver
Xdrv_dump vdda 0 dump gn_dump gp_dump dac_driver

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

.control
set num_threads=1
option method=gear reltol=1e-4
save i(Vm_p) i(Vm_n) v(p1) v(n1) v(x1p) v(x1n)

* Limit the time step because the flat stretches otherwise end in a step too small at the next edge.
echo "skew: supply ramp, then six periods"
tran 5p 4.46875u 0 50p uic

* pulse levels in the fifth (up) period
let period = 78.125e-9
let high_p = -1
let low_p = -1
let high_n = 1
meas tran high_p avg i(Vm_p) from=4.34u to=4.352u
meas tran low_p avg i(Vm_p) from=4.3u to=4.31u
meas tran high_n avg i(Vm_n) from=4.34u to=4.352u

* half-height crossings of the current into x1p
let mid_p = (high_p + low_p)/2
let rise_p = -1
let fall_p = -1
meas tran rise_p when i(Vm_p)=mid_p rise=1 td=4.3125u
meas tran fall_p when i(Vm_p)=mid_p fall=1 td=4.3125u

* charge of the up period on each side, and of the down period on x1p
let charge_p = 0
let charge_n = 0
let charge_dn = 0
meas tran charge_p integ i(Vm_p) from=4.3125u to=4.390625u
meas tran charge_n integ i(Vm_n) from=4.3125u to=4.390625u
meas tran charge_dn integ i(Vm_p) from=4.390625u to=4.46875u

* source and int1 node levels while the pulse is on
let ps_level = -1
let ns_level = -1
let node_level = -1
meas tran ps_level avg v(p1) from=4.34u to=4.352u
meas tran ns_level avg v(n1) from=4.34u to=4.352u
meas tran node_level avg v(x1p) from=4.34u to=4.352u

* report
if (high_p lt 20u) or (low_p gt 1u) or (high_n gt -20u) or (rise_p lt 0) or (fall_p lt rise_p)
  echo "skew: pulse measurement failed"
  quit 1
end
if (charge_p eq 0) or (charge_n eq 0) or (charge_dn eq 0) or (ps_level lt 0) or (ns_level lt 0)
  echo "skew: charge or level measurement failed"
  quit 1
end
let width = (fall_p - rise_p)*1e9
let skew = width - period*1e9/2
let charge_skew = charge_p/high_p*1e9 - period*1e9/2
let charge_skew_n = charge_n/high_n*1e9 - period*1e9/2
let up_down_mismatch_pct = (charge_p + charge_dn)/charge_p*100
let source_ua = high_p*1e6
echo "pulse_width_ns = $&width"
echo "pulse_skew_ns = $&skew"
echo "charge_skew_ns = $&charge_skew"
echo "charge_skew_n_ns = $&charge_skew_n"
echo "up_down_mismatch_pct = $&up_down_mismatch_pct"
echo "dac1_source_ua = $&source_ua"
echo "p_source_v = $&ps_level"
echo "n_source_v = $&ns_level"
echo "int1_node_v = $&node_level"
.endc

.end
