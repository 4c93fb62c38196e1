* ref_loop: reference OTA loop gain with the unit array as load

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vref_src vref_pad 0 1.2
rref_src vref_pad vref 1k
cpin_vref vref 0 1p

* precharge control low, through a kit buffer and the level shifter
vpre pre_source 0 0
rpre pre_source pre_logic_in 100
xbuf_pre pre_logic pre_logic_in vddd 0 sg13g2_buf_2
xls_pre vdda vddd 0 pre_logic pre pre_n level_shifter

* blocks
xbias vdda 0 vbp vbpc vbn vbnc icmp vbnc_int vbpr bias
xref vdda 0 vref gp gpc vbpr vbpc vbn vbnc vr fb pre pre_n ref
xdac vdda 0 vbn gp gpc p1 n1 p2 n2 pc nc dac_array

* loads standing for the integrator nodes and the comparator bias
vp1 p1 0 0.78
vn1 n1 0 0.78
vp2 p2 0 0.78
vn2 n2 0 0.78
vpc pc 0 0.78
vnc nc 0 0.78
xload icmp icmp 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1

* probe between the driving side vr and the load side fb
vinj fb vr dc 0 ac 1
iinj 0 vr dc 0 ac 0

.control
set num_threads=1
op
let vr_dc = v(vr)
let gp_dc = v(gp)
let unit_ua = i(vp1)/32*1e6
echo "ref_vr_v = $&vr_dc"
echo "ref_gp_v = $&gp_dc"
echo "unit_ua = $&unit_ua"
* inject a voltage, then a current, from 1 Hz so the dominant pole lies inside the sweep
ac dec 40 1 1g
wrdata loop_v.txt v(vr) v(fb) i(vinj)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1 1g
wrdata loop_i.txt v(vr) v(fb) i(vinj)
.endc
.end
