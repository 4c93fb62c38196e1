okesigma int1 trim: bank code nearest the design gain

* The int1 configuration judges int1 on its extracted layout, and its
* neighbours have no layout, so the bench runs on copies of their schematic
* netlists under trim_ names, which make netlists writes from the leaves.
.include $ROOT/build/bench/trim_neighbours.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vlow low 0 0
Vhigh high 0 {vdd}

* bank code bits and the half-LSB element, set by the search below
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0

* bias
Xbias vdda 0 vbp vbpc vbn vbnc icmp vbnc_int vbpr trim_bias

* int1 with its input resistors and bank, common mode from its own replica
Ecm cm_s 0 vcm 0 1
Rinp cm_s inp 100
Rinn cm_s inn 100
Xin inp inn x1p x1n high 0 trim_input
Xint1 vdda 0 x1p x1n o1p o1n vbp vbpc vbnc_int low vcm vdump
+ code0 code1 code2 code3 code4 high int1

* next stage: steering straight into int2 and its bank, int2 into the comparator
Xsteer o1n o1p s2p s2n vdump high low low 0 trim_int1_steer
Vam_p s2p x2p 0
Vam_n s2n x2n 0
Xint2 vdda 0 x2p x2n o2p o2n vbp vbpc vbnc_int low
+ code0 code1 code2 code3 code4 high trim_int2
Xcmp vdda vddd 0 o2n o2p icmp low low high cmp trim_comparator

* DC servos: with no loop around them the integrators' offsets would drive
* them to a rail in the operating point, while 1 kH is open at 200 kHz.
Lservo1 x1p x1n 1k
Lservo2 x2p x2n 1k
Iac1p 0 x1p dc 0 ac 0.5
Iac1n 0 x1n dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
* A shunt on every node keeps the floating bank nodes of off switches defined.
option rshunt=1e12
op
let supply = v(vdda)
set supply_text = "$&supply"

* Keep the loop's vectors in the const plot, which outlives each sweep's own.
setplot const
let high_level = $supply_text
let code = 0

* sweep every code, half-LSB element on as after calibration
while code < 32
  let bits = code
  let bit = 0
  while bit < 5
    let level = high_level*(bits - 2*floor(bits/2))
    alter vcode$&bit dc = $&level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  set tag = "$&code"
  ac dec 10 200k 400k
  wrdata trim_ac_{$tag}.txt i(vam_p) i(vam_n)
  setplot const
  destroy all
  let code = code + 1
end
echo "trim: swept 32 codes"
.endc

.end
