okesigma DAC pulse skew

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* logic controls, up from T/4 to 3T/4 and dump its complement
Vup up_source 0 PWL(0 0 19.43125n 0 19.63125n {vddd} 58.49375n {vddd} 58.69375n 0 78.125n 0) r=0
Vdump dump_source 0 PWL(0 {vddd} 19.43125n {vddd} 19.63125n 0 58.49375n 0 58.69375n {vddd} 78.125n {vddd}) r=0
Rup up_source up_logic_in 100
Rdump dump_source dump_logic_in 100
Xbuf_up up_logic up_logic_in vddd 0 sg13g2_buf_2
Xbuf_dump dump_logic dump_logic_in vddd 0 sg13g2_buf_2

* control paths
Xls_up vdda vddd 0 up_logic up up_n level_shifter
Xls_dump vdda vddd 0 dump_logic dump dump_n level_shifter
Xdrv_up vdda 0 up gn_up gp_up dac_driver
Xdrv_dump vdda 0 dump gn_dump gp_dump dac_driver

* steering, dn held off
Xsw vdda 0 ps ns outp outn dumpnode gp_up vdda gp_dump gn_up 0 gn_dump dac_switch

* cascoded DAC sources as Norton equivalents
Ips vdda ps 24.3u
Rps vdda ps 100Meg
Cps ps 0 30f
Ins ns 0 24.3u
Rns ns 0 100Meg
Cns ns 0 30f

* integrator input nodes
Voutp outp 0 0.9
Voutn outn 0 0.9
Vdumpnode dumpnode 0 0.9

.control
set num_threads=1
option method=gear reltol=1e-4
save i(Voutp) i(Voutn) v(ps) v(ns)

* Limit the time step because the flat stretches otherwise end in a step too small at the next edge.
echo "skew: transient over five periods"
tran 5p 390.625n 0 50p

* pulse levels in the fifth period
let period = 78.125e-9
let high_p = -1
let low_p = -1
meas tran high_p avg i(Voutp) from=340n to=352n
meas tran low_p avg i(Voutp) from=300n to=310n
let high_n = 1
meas tran high_n avg i(Voutn) from=340n to=352n

* half-height crossings of the current into outp
let mid_p = (high_p + low_p)/2
let rise_p = -1
let fall_p = -1
meas tran rise_p when i(Voutp)=mid_p rise=1 td=312.5n
meas tran fall_p when i(Voutp)=mid_p fall=1 td=312.5n

* charge of the whole period on each side
let charge_p = 0
let charge_n = 0
meas tran charge_p integ i(Voutp) from=312.5n to=390.625n
meas tran charge_n integ i(Voutn) from=312.5n to=390.625n

* switch levels while the pulse is on
let ps_level = -1
let ns_level = -1
meas tran ps_level avg v(ps) from=340n to=352n
meas tran ns_level avg v(ns) from=340n to=352n

* report
if (high_p lt 20u) or (low_p gt 1u) or (high_n gt -20u) or (rise_p lt 0) or (fall_p lt rise_p)
  echo "skew: pulse measurement failed"
  quit 1
end
if (charge_p eq 0) or (charge_n eq 0) or (ps_level lt 0) or (ns_level lt 0)
  echo "skew: charge or level measurement failed"
  quit 1
end
let width = (fall_p - rise_p)*1e9
let skew = width - period*1e9/2
let charge_skew = charge_p/high_p*1e9 - period*1e9/2
let charge_skew_n = charge_n/high_n*1e9 - period*1e9/2
let drop_mv = (0.9 - ns_level)*1e3
echo "pulse_width_ns = $&width"
echo "pulse_skew_ns = $&skew"
echo "charge_skew_ns = $&charge_skew"
echo "charge_skew_n_ns = $&charge_skew_n"
echo "n_switch_drop_mv = $&drop_mv"
echo "p_source_v = $&ps_level"
.endc

.end
