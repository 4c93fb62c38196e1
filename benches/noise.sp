* noise: input-referred .noise estimate of the converting front end

* supplies, reference and input
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_s 0 dc 1.2 ac 0
rref_src vref_s vref 1k
cpin_vref vref 0 1p
ecm cm_s 0 vcm 0 1
vin inp_s cm_s dc 0 ac 1
rinp inp_s inp 100
rinn cm_s inn 100

* static gate levels: converting, code 15 with the half-LSB element, DAC1 parked on x1p
vg_in_en g_in_en 0 {vdd}
vg_int1_rst g_int1_rst 0 0
vg_int2_rst g_int2_rst 0 0
vg_straight g_straight 0 {vdd}
vg_swap g_swap 0 0
vg_dumpc g_dumpc 0 0
vg_strobe g_strobe 0 0
vg_code0 g_code0 0 {vdd}
vg_code1 g_code1 0 {vdd}
vg_code2 g_code2 0 {vdd}
vg_code3 g_code3 0 {vdd}
vg_code4 g_code4 0 0
vg_half g_half 0 {vdd}
vg_p1_up g_p1_up 0 0
vg_p1_dn g_p1_dn 0 {vdd}
vg_p1_dump g_p1_dump 0 {vdd}
vg_n1_up g_n1_up 0 0
vg_n1_dn g_n1_dn 0 {vdd}
vg_n1_dump g_n1_dump 0 0
vg_p2 g_p2_dump 0 0
vg_p2u g_p2_up 0 {vdd}
vg_p2d g_p2_dn 0 {vdd}
vg_n2 g_n2_dump 0 {vdd}
vg_n2u g_n2_up 0 0
vg_n2d g_n2_dn 0 0
vg_pc g_pc_dump 0 0
vg_pcu g_pc_up 0 {vdd}
vg_pcd g_pc_dn 0 {vdd}
vg_nc g_nc_dump 0 {vdd}
vg_ncu g_nc_up 0 0
vg_ncd g_nc_dn 0 0

* blocks
xbias vdda 0 vbp vbpc vbn vbnc icmp bias
xref vdda 0 vref gp gpc vbp vbpc vbn vbnc vr vr ref
xdac vdda 0 vbn gp gpc p1 n1 p2 n2 pc nc dac_array
xin inp inn x1p x1n g_in_en 0 input
xint1 vdda 0 x1p x1n o1p o1n vbp vbpc vbnc g_int1_rst vcm vdump int1
xbank1 x1p x1n g_code0 g_code1 g_code2 g_code3 g_code4 g_half 0 capbank1
xsteer o1n o1p x2p x2n vdump g_straight g_swap g_dumpc 0 int1_steer
xint2 vdda 0 x2p x2n o2p o2n vbp vbpc vbnc g_int2_rst int2
xbank2 x2p x2n g_code0 g_code1 g_code2 g_code3 g_code4 g_half 0 capbank2
xcmp vdda vddd 0 o2n o2p icmp g_strobe cmp comparator
xsw1 vdda 0 p1 n1 x1p x1n vdump g_p1_up g_p1_dn g_p1_dump g_n1_up g_n1_dn g_n1_dump dac_switch
xsw2 vdda 0 p2 n2 x2p x2n vdump g_p2_up g_p2_dn g_p2_dump g_n2_up g_n2_dn g_n2_dump dac_switch
xswc vdda 0 pc nc x2p x2n vdump g_pc_up g_pc_dn g_pc_dump g_nc_up g_nc_dn g_nc_dump dac_switch

.control
set num_threads=1
* A shunt on every node keeps the floating bank nodes of off switches defined.
option rshunt=1e12
op
let node = v(x1p)
let node_n = v(x1n)
echo "int1_node_v = $&node"
echo "int1_node_n_v = $&node_n"

* converting front end, input-referred
* Integrate the input-referred spectrum here, because inoise_total of the
* noise2 plot did not match the integral of inoise_spectrum for this circuit.
noise v(x1p, x1n) vin dec 40 1 50k
setplot noise1
let density = noise1.inoise_spectrum
let power = density^2
let area = integ(power)
let last = length(noise1.frequency) - 1
let front = sqrt(area[last] + power[last]*(50k - noise1.frequency[last]))
let front_uv = front*1e6
let white_nv = density[last]*1e9
let flicker_uv = density[0]*1e6
echo "white_nv_rthz = $&white_nv"
echo "density_1hz_uv_rthz = $&flicker_uv"
echo "front_uvrms = $&front_uv"

* reference loop, referred to vref and scaled by FS/vref
alter vin ac = 0
alter vref_src ac = 1
noise v(vr) vref_src dec 40 1 50k
setplot noise3
let rpower = noise3.inoise_spectrum^2
let rarea = integ(rpower)
let rlast = length(noise3.frequency) - 1
let ref = sqrt(rarea[rlast] + rpower[rlast]*(50k - noise3.frequency[rlast]))*1.0/1.2
let ref_uv = ref*1e6
echo "ref_uvrms = $&ref_uv"

let total_uv = sqrt(noise1.front_uv^2 + ref_uv^2)
echo "vin_uvrms = $&total_uv"

* device shares of the first run, in V^2 at the output
setplot noise2
print all
.endc
.end
