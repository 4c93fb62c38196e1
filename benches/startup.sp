* startup: bias and DAC unit current after a supply ramp

.param ramp=1u
.tran 1n {ramp+20u} 0 {ramp/200} uic

* supplies and reference
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vref_src vref_pad 0 1.2
rref_src vref_pad vref 1k
cpin_vref vref 0 1p

* blocks
xbias vdda 0 vbp vbpc vbn vbnc icmp bias
xref vdda 0 vref gp gpc vbp vbpc vbn vbnc vr vr ref
xdac vdda 0 vbn gp gpc p1 n1 p2 n2 pc nc dac_array

* loads standing for the integrator nodes and the comparator bias
vp1 p1 0 0.78
vn1 n1 0 0.78
vp2 p2 0 0.78
vn2 n2 0 0.78
vpc pc 0 0.78
vnc nc 0 0.78
vcmp icmp icmp_load 0
xload icmp_load icmp_load 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1

.control
set num_threads=1
run
let ibias = i(vcmp)
let iunit = i(vp1)/32
let n = length(time)
let ramp_end = time[n-1] - 20u
let ib_end = ibias[n-1]
let iu_end = iunit[n-1]
echo "bias_final_ua = $&ib_end"
let ib_err = abs(ibias/ib_end - 1)
let iu_err = abs(iunit/iu_end - 1)
let err = ib_err
let k = 0
while k < n
  if iu_err[k] > err[k]
    let err[k] = iu_err[k]
  end
  let k = k + 1
end
meas tran t_last when err=0.01 fall=last
let settle = t_last - ramp_end
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6
* a bias that never started has not settled within the whole window
if ib_end < 2.5u
  echo "bias did not start"
  let settle_us = 20
end
let bias_ua = ib_end*1e6
let unit_ua = iu_end*1e6
let t_wait = ramp_end + 2.5u
meas tran wait_err find err at=$&t_wait
let wait_error_pct = wait_err*100
echo "bias_ua = $&bias_ua"
echo "unit_ua = $&unit_ua"
echo "wait_error_pct = $&wait_error_pct"
echo "settle_us = $&settle_us"
.endc
.end
