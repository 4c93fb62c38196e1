* startup: bias and DAC unit current after a supply ramp

.param ramp=1u
.tran 1n {ramp+20u} 0 {max(ramp/5000, 5n)} uic

* supplies and reference
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 {vddd}
vref_src vref_pad 0 1.2
rref_src vref_pad vref 1k
cpin_vref vref 0 1p

* precharge released at the end of the ramp, through a kit buffer and the level shifter
vpre pre_source 0 pwl(0 {vddd} {ramp} {vddd} {ramp+0.2n} 0)
rpre pre_source pre_logic_in 100
xbuf_pre pre_logic pre_logic_in vddd 0 sg13g2_buf_2
xls_pre vdda vddd 0 pre_logic pre pre_n level_shifter

* blocks
xbias vdda 0 vbp vbpc vbn vbnc icmp vbnc_int vbpr bias
xref vdda 0 vref gp gpc vbpr vbpc vbn vbnc vr vr pre pre_n ref
xdac vdda 0 vbn gp gpc p1 n1 p2 n2 pc nc dac_array

* DAC nodes held at int1's level, which measures the unit current
vp1 p1 0 0.78
vn1 n1 0 0.78
vp2 p2 0 0.78
vn2 n2 0 0.78
vpc pc 0 0.78
vnc nc 0 0.78

* integrators in reset as in the wait, int1 steered to its dump, bank at code 15
xint1 vdda 0 x1p x1n o1p o1n vbp vbpc vbnc_int vdda vcm vdump
+ vdda vdda vdda vdda 0 vdda int1
xsteer o1n o1p x2p x2n vdump 0 0 vdda 0 int1_steer
xint2 vdda 0 x2p x2n o2p o2n vbp vbpc vbnc_int vdda
+ vdda vdda vdda vdda 0 vdda int2

* comparator idle, its bias current through the ammeter
vcmp icmp icmp_load 0
xcmp vdda vddd 0 o2n o2p icmp_load 0 0 vdda cmp_out comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata startup_waves.txt v(vdda) i(vcmp) i(vp1) v(vr) v(vref)
echo "startup: wrote startup_waves.txt"
.endc
.end
