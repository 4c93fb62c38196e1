okesigma int1 trim: bank code nearest the design gain

* The int1 configuration judges int1 on its extracted layout, and its
* neighbours have no layout, so the bench carries copies of them in kit
* devices. Keep these copies in step with bias, input, int1_steer and int2.

* copy the bias core and int1's lines
.subckt trim_bias vdda vss vbp vbpc vbnc_int
* set gm by R1
XM1 vbn vbpr vdda vdda sg13_hv_pmos w=5u l=5u
XM2 vbpr vbpr vdda vdda sg13_hv_pmos w=5u l=5u
XM3 vbn vbn vss vss sg13_hv_nmos w=2.5u l=5u
XM4 vbpr vbn s2 vss sg13_hv_nmos w=10u l=5u
XR1 s2 vss vss rppd w=2u l=286u b=0
* start up
XM5 st vss vdda vdda sg13_hv_pmos w=1u l=20u
XM6 st vbn vss vss sg13_hv_nmos w=2u l=2u
XM7 vbpr st vbn vss sg13_hv_nmos w=4u l=1u
* bias the PMOS cascodes
XM8 vbpc vbpc vdda vdda sg13_hv_pmos w=2.5u l=10u
XM9 vbpc vbn vss vss sg13_hv_nmos w=2.5u l=5u
* bias the PMOS sources
XM13 vbp vbp vdda vdda sg13_hv_pmos w=320u l=20u ng=32
XM14 vbp vbn vss vss sg13_hv_nmos w=40u l=5u ng=4
* bias int1's NMOS cascodes
XM15 vbnc_int vbp vdda vdda sg13_hv_pmos w=20u l=20u ng=2
XM16 vbnc_int vbnc_int q vss sg13_hv_nmos w=10u l=1u
XR2 q vss vss rppd w=1u l=219u b=0
.ends

* copy the input resistors and switches
.subckt trim_input inp inn xp xn en vss
XR1 inp ap vss rppd w=2u l=308u b=0
XR2 inn an vss rppd w=2u l=308u b=0
XM1 ap en xp vss sg13_hv_nmos w=20u l=0.5u ng=2
XM2 an en xn vss sg13_hv_nmos w=20u l=0.5u ng=2
.ends

* copy int2's input node and bank
* comparator and int2's outputs left out, since the cascodes keep them off this node
.subckt trim_load vdda vss xp xn vbp vbpc vbnc rst code0 code1 code2 code3 code4 half
* load with the diode and cross pair
XM1 xp xp vss vss sg13_hv_nmos w=42.5u l=20u ng=5
XM2 xp xn vss vss sg13_hv_nmos w=42u l=20u ng=5
XM3 xn xp vss vss sg13_hv_nmos w=42u l=20u ng=5
XM4 xn xn vss vss sg13_hv_nmos w=42.5u l=20u ng=5
* feed from the sources and cascodes
XM5 bp vbp vdda vdda sg13_hv_pmos w=40u l=20u ng=4
XM6 xp vbpc bp vdda sg13_hv_pmos w=20u l=1u ng=2
XM7 bn vbp vdda vdda sg13_hv_pmos w=40u l=20u ng=4
XM8 xn vbpc bn vdda sg13_hv_pmos w=20u l=1u ng=2
* add the reset switch
XM9 xp rst xn vss sg13_hv_nmos w=4u l=0.5u
* add the output mirror inputs, cascode drains on vdda
XM10 ap xp vss vss sg13_hv_nmos w=42.5u l=20u ng=5
XM11 vdda vbnc ap vss sg13_hv_nmos w=10u l=1u
XM12 an xn vss vss sg13_hv_nmos w=42.5u l=20u ng=5
XM13 vdda vbnc an vss sg13_hv_nmos w=10u l=1u
* add the bank
XCB1 xp xn cap_cmim w=8.73u l=8.73u m=25
XCB2 xn xp cap_cmim w=8.73u l=8.73u m=25
XCB3 xp s0 cap_cmim w=8.73u l=8.73u
XCB4 s0 xp cap_cmim w=8.73u l=8.73u
XMB1 s0 code0 xn vss sg13_hv_nmos w=1u l=0.5u
XCB5 xp s1 cap_cmim w=8.73u l=8.73u m=2
XCB6 s1 xp cap_cmim w=8.73u l=8.73u m=2
XMB2 s1 code1 xn vss sg13_hv_nmos w=2u l=0.5u
XCB7 xp s2 cap_cmim w=8.73u l=8.73u m=4
XCB8 s2 xp cap_cmim w=8.73u l=8.73u m=4
XMB3 s2 code2 xn vss sg13_hv_nmos w=4u l=0.5u
XCB9 xp s3 cap_cmim w=8.73u l=8.73u m=8
XCB10 s3 xp cap_cmim w=8.73u l=8.73u m=8
XMB4 s3 code3 xn vss sg13_hv_nmos w=8u l=0.5u ng=2
XCB11 xp s4 cap_cmim w=8.73u l=8.73u m=16
XCB12 s4 xp cap_cmim w=8.73u l=8.73u m=16
XMB5 s4 code4 xn vss sg13_hv_nmos w=16u l=0.5u ng=4
XCB13 xp sh cap_cmim w=6.17u l=6.17u
XCB14 sh xp cap_cmim w=6.17u l=6.17u
XMB6 sh half xn vss sg13_hv_nmos w=0.5u l=0.5u
.ends

* supplies
Vdda vdda 0 {vdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* bank code bits and the half-LSB element, set by the search below
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0

* bias
Xbias vdda 0 vbp vbpc vbnc_int trim_bias

* int1 with its input resistors and bank, common mode from its own replica
Ecm cm_s 0 vcm 0 1
Rinp cm_s inp 100
Rinn cm_s inn 100
Xin inp inn x1p x1n high 0 trim_input
Xint1 vdda 0 x1p x1n o1p o1n vbp vbpc vbnc_int low vcm vdump
+ code0 code1 code2 code3 code4 high int1

* steer straight into int2's node, swap and dump off
XMstraight_p o1n high s2p 0 sg13_hv_nmos w=10u l=0.5u
XMstraight_n o1p high s2n 0 sg13_hv_nmos w=10u l=0.5u
XMswap_p o1n low s2n 0 sg13_hv_nmos w=10u l=0.5u
XMswap_n o1p low s2p 0 sg13_hv_nmos w=10u l=0.5u
XMdump_p o1n low vdump 0 sg13_hv_nmos w=10u l=0.5u
XMdump_n o1p low vdump 0 sg13_hv_nmos w=10u l=0.5u
Vam_p s2p x2p 0
Vam_n s2n x2n 0

* load with int2's node, reset off, bank on int1's code
Xload vdda 0 x2p x2n vbp vbpc vbnc_int low
+ code0 code1 code2 code3 code4 high trim_load

* DC servos: with no loop around them the integrators' offsets would drive
* them to a rail in the operating point, while 1 kH is open at 200 kHz.
Lservo1 x1p x1n 1k
Lservo2 x2p x2n 1k
Iac1p 0 x1p dc 0 ac 0.5
Iac1n 0 x1n dc 0 ac -0.5

.control
set num_threads=1
* A shunt on every node keeps the floating bank nodes of off switches defined.
option rshunt=1e12
op
let supply = v(vdda)
set supply_text = "$&supply"

* Keep every result in the const plot, which outlives each sweep's own.
setplot const
let high_level = $supply_text
let period = 78.125e-9
let design = 1/8
let gain = vector(32)
let best_code = -1
let best_error = 1e9
let code = 0

* A1 at every code, with the half-LSB element on as after calibration
while code < 32
  let bits = code
  let bit = 0
  while bit < 5
    let level = high_level*(bits - 2*floor(bits/2))
    alter vcode$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  ac dec 10 200k 400k
  * The input resistors leak int1's node, so keep the capacitive part:
  * 1/|H|^2 = (w^2 C^2 + g^2)/gm^2 is linear in w^2.
  let h = mag(i(vam_p) - i(vam_n))
  let last = length(h) - 1
  let w = 2*pi*real(frequency)
  let a1 = const.period/sqrt((1/h[last]^2 - 1/h[0]^2)/(w[last]^2 - w[0]^2))
  set a1_text = "$&a1"
  setplot const
  let gain[code] = $a1_text
  let error_pct = (gain[code]/design - 1)*100
  echo "trim: code $&code A1 $a1_text error $&error_pct %"
  if abs(error_pct) < abs(best_error)
    let best_error = error_pct
    let best_code = code
  end
  destroy all
  let code = code + 1
end

* A1 must fall at every step of the code, or the bank is miswired
let steps_falling = 0
let k = 1
while k < 32
  if gain[k] < gain[k-1]
    let steps_falling = steps_falling + 1
  end
  let k = k + 1
end
let gain_at_0 = gain[0]
let gain_at_31 = gain[31]
echo "steps_falling = $&steps_falling"
echo "code = $&best_code"
echo "gain_at_0 = $&gain_at_0"
echo "gain_at_31 = $&gain_at_31"
echo "gain_error_pct = $&best_error"
.endc

.end
