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
run
let ibias = i(vcmp)
let iunit = i(vp1)/32
let n = length(time)
let ramp_end = time[n-1] - 20u
let ib_end = ibias[n-1]
let iu_end = iunit[n-1]

* errors of both currents against their final values, and of vr against vref
* The vr term is absolute, so a dead bias or reference reads as a large error
* although its currents sit still at zero or at the precharge level.
let ib_err = abs(ibias/ib_end - 1)
let iu_err = abs(iunit/iu_end - 1)
let vr_err = abs(v(vr)/v(vref) - 1)
let err = ib_err
let k = 0
let last = -1
while k < n
  if iu_err[k] > err[k]
    let err[k] = iu_err[k]
  end
  if vr_err[k] > err[k]
    let err[k] = vr_err[k]
  end
  if err[k] > 0.01
    let last = k
  end
  let k = k + 1
end

* time from the ramp end to the last sample outside 1%
let settle = 0
if last >= 0
  let settle = time[last] - ramp_end
end
if settle < 0
  let settle = 0
end
let settle_us = settle*1e6

* errors at the end of the 32-period wait
let t_wait = ramp_end + 2.5u
let k = 0
while time[k] < t_wait
  let k = k + 1
end
let share = (t_wait - time[k-1])/(time[k] - time[k-1])
let wait_err = err[k-1] + share*(err[k] - err[k-1])
let wait_error_pct = wait_err*100
let bias_wait_pct = 100*(ib_err[k-1] + share*(ib_err[k] - ib_err[k-1]))
let unit_wait_pct = 100*(iu_err[k-1] + share*(iu_err[k] - iu_err[k-1]))
let vr_wait_pct = 100*(vr_err[k-1] + share*(vr_err[k] - vr_err[k-1]))

let bias_ua = ib_end*1e6
let unit_ua = iu_end*1e6
let vr_end = v(vr)[n-1]
echo "bias_ua = $&bias_ua"
echo "unit_ua = $&unit_ua"
echo "ref_vr_v = $&vr_end"
echo "bias_wait_pct = $&bias_wait_pct"
echo "unit_wait_pct = $&unit_wait_pct"
echo "vr_wait_pct = $&vr_wait_pct"
echo "wait_error_pct = $&wait_error_pct"
echo "settle_us = $&settle_us"
.endc
.end
