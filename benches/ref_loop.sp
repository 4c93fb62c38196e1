* ref_loop: reference OTA loop gain with the unit array as load

* supplies and reference
vdda vdda 0 {vdd}
vref_src vref_pad 0 1.2
rref_src vref_pad vref 1k
cpin_vref vref 0 1p

* blocks
xbias vdda 0 vbp vbpc vbn vbnc icmp bias
xref vdda 0 vref gp gpc vbp vbpc vbn vbnc vr fb ref
xdac vdda 0 vbn gp gpc p1 n1 p2 n2 pc nc dac_array

* loads standing for the integrator nodes and the comparator bias
vp1 p1 0 0.78
vn1 n1 0 0.78
vp2 p2 0 0.78
vn2 n2 0 0.78
vpc pc 0 0.78
vnc nc 0 0.78
xload icmp icmp 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1

* loop break at the OTA sense input
vinj fb vr dc 0 ac 1

.control
set num_threads=1
op
let vr_dc = v(vr)
echo "ref_vr_v = $&vr_dc"
ac dec 40 10 1g
let loop = -v(vr)/v(fb)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac dc_gain_db find loop_db at=10
meas ac unity_hz when loop_db=0 cross=1
meas ac phase_at_unity find loop_ph when loop_db=0 cross=1
if dc_gain_db > 20
  let pm = 180 + phase_at_unity
  echo "dc_gain_db = $&dc_gain_db"
  let unity_mhz = unity_hz/1e6
  echo "unity_mhz = $&unity_mhz"
  print pm
  let pmv = pm
  while pmv > 360
    let pmv = pmv - 360
  end
  echo "phase_margin_deg = $&pmv"
else
  echo "loop gain too low to measure"
end
.endc
.end
