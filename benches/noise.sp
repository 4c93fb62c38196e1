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
vg_eq g_eq 0 0
vg_eq_n g_eq_n 0 {vdd}
vg_pre g_pre 0 0
vg_pre_n g_pre_n 0 {vdd}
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
xbias vdda 0 vbp vbpc vbn vbnc icmp vbnc_int vbpr bias
xref vdda 0 vref gp gpc vbpr vbpc vbn vbnc vr vr g_pre g_pre_n ref
xdac vdda 0 vbn gp gpc p1c n1c p2 n2 pc nc dac_array
xin inp inn x1p x1n g_in_en 0 input
xint1 vdda 0 x1p x1n o1p o1n vbp vbpc vbnc_int g_int1_rst vcm vdump
+ g_code0 g_code1 g_code2 g_code3 g_code4 g_half int1
xsteer o1n o1p x2p x2n vdump g_straight g_swap g_dumpc 0 int1_steer
xint2 vdda 0 x2p x2n o2p o2n vbp vbpc vbnc_int g_int2_rst
+ g_code0 g_code1 g_code2 g_code3 g_code4 g_half int2
xcmp vdda vddd 0 o2n o2p icmp g_strobe g_eq g_eq_n cmp comparator
xsw1 vdda 0 p1 n1 x1p x1n vdump g_p1_up g_p1_dn g_p1_dump g_n1_up g_n1_dn g_n1_dump dac_switch
xsw2 vdda 0 p2 n2 x2p x2n vdump g_p2_up g_p2_dn g_p2_dump g_n2_up g_n2_dn g_n2_dump dac_switch
xswc vdda 0 pc nc x2p x2n vdump g_pc_up g_pc_dn g_pc_dump g_nc_up g_nc_dn g_nc_dump dac_switch

* DAC1 cell currents, out of the P cell and into the N cell
vcell_p p1c p1 0
vcell_n n1 n1c 0
* Half their sum and half their difference, as noiseless probes. Noise of gp
* moves both cells alike, so it is in the sum only, while each cell's own
* devices weigh the same in both.
hsum_p cell_sum sum_mid vcell_p 0.5
hsum_n sum_mid 0 vcell_n 0.5
hdiff_p cell_diff diff_mid vcell_p 0.5
hdiff_n diff_mid 0 vcell_n -0.5

.control
set num_threads=1
set numdgt=15
* A shunt on every node keeps the floating bank nodes of off switches defined.
option rshunt=1e12
op
let int1_node = v(x1p)
let int1_node_n = v(x1n)
let cell_p = i(vcell_p)
let cell_n = i(vcell_n)
print int1_node int1_node_n cell_p cell_n > noise_values.txt

* The decade grid starts 0.24% below 1 Hz so that it ends exactly on 50 kHz.
* ngspice integrates between points as a power law, exact for 1/f and white.

* converting front end, input-referred, with each device's total
noise v(x1p, x1n) vin dec 20 0.99763 50k 1
setplot noise1
let front_top = frequency[length(frequency) - 1]
print front_top >> noise_values.txt
setplot noise2
print all
let front_total = inoise_total
print front_total >> noise_values.txt

* DAC1 cell sum and difference for the reference term
noise v(cell_sum) vref_src dec 20 0.99763 50k 1
setplot noise4
print all
let common_total = onoise_total
print common_total >> noise_values.txt
noise v(cell_diff) vref_src dec 20 0.99763 50k 1
setplot noise6
let own_total = onoise_total
print own_total >> noise_values.txt
echo "noise: wrote noise_values.txt"
.endc
.end
