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
