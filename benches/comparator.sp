okesigma comparator

* supplies, with ammeters on the comparator pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmp_a vdda vdda_cmp 0
Vcmp_d vddd vddd_cmp 0

* clock and reset through 100 Ohm
* The reset is released between the falling edge at 3T/4 and the next rising
* edge, so the strobe first rises at T and the equaliser at 5T/4.
Vclk clk_source 0 PULSE(0 {vddd} 0 0.2n 0.2n 19.33125n 39.0625n)
Rclk clk_source clk 100
Vreset reset_source 0 PWL(0 0 66n 0 66.2n {vddd})
Rreset reset_source reset_b 100
Xclk_inv clk_n clk vddd 0 sg13g2_inv_1

* strobe from a toggling flop on the rising clock, as the core's strobe port
Xlaunch strobe_q strobe_qn clk strobe_qn reset_b vddd 0 sg13g2_dfrbp_1
Xbuf_strobe strobe_logic strobe_q vddd 0 sg13g2_buf_2
Xls_strobe vdda vddd 0 strobe_logic strobe strobe_b level_shifter

* equaliser from a toggling flop on the falling clock, high from T/4 to 3T/4
Xequalise eq_q eq_qn clk_n eq_qn reset_b vddd 0 sg13g2_dfrbp_1
Xbuf_eq eq_logic eq_q vddd 0 sg13g2_buf_2
Xls_eq vdda vddd 0 eq_logic eq eq_n level_shifter

* the comparator's load is int2 itself: its devices, its bank and a real bias
* cell, whose icmp feeds the comparator's ibn. int2's outputs cross into the
* comparator as in the core. int2 is held in reset: open loop, its own offset
* would otherwise integrate into a differential output current of about
* 60 nA at ss_cold, which the loop removes in the modulator. Every bank switch
* is on, so no bank node floats in the operating point (the bank hangs on
* x2p and x2n, not on the outputs, so its code does not change the load).
xbias vdda 0 vbp vbpc vbn vbnc icmp vbnc_int vbpr bias
xint2 vdda 0 x2p x2n inn inp vbp vbpc vbnc_int int2_rst
+ code_hi code_hi code_hi code_hi code_hi code_hi int2
Vrst2 int2_rst 0 {vdd}
Vcode_hi code_hi 0 {vdd}

* int2's output swing as Norton sources on its outputs, ramped while the DAC pulse is on
* (T/4 to 3T/4 of the period before each decision)
* Differential input per period, common part in parentheses:
*  1 +1u, -1u, +50n (+1u), -50n (+1u), +20u, +1u, -1u (-1u), -20u,
*  9 -1u, +50n (-1u), -50n, +20u (+1u), -20u, -1u, +50n,
* 16 +20u (+1u), -1u, +50n, -20u (-1u), +1u, -50n, +20u, -50n, -20u, +50n,
* 26 -1u, +50n, +1u, -50n, -1u, +5u, +1u, -5u,
* 34 then -120n to +120n in 10n steps.
* Decision 17 is a -1u period straight after +20u, 18 is +50n after -1u,
* 23 and 25 give the memory left by a 20u period of either sign, and 27, 29,
* 31 and 33 give the regeneration time constant.
Iinp 0 inp PWL(0 0 19.5312n 0n 58.5938n 500n 97.6562n 500n 136.7188n -500n 175.7812n -500n 214.8438n 1025n
+ 253.9062n 1025n 292.9688n 975n 332.0312n 975n 371.0938n 10000n 410.1562n 10000n 449.2188n 500n
+ 488.2812n 500n 527.3438n -1500n 566.4062n -1500n 605.4688n -10000n 644.5312n -10000n
+ 683.5938n -500n 722.6562n -500n 761.7188n -975n 800.7812n -975n 839.8438n -25n 878.9062n -25n
+ 917.9688n 11000n 957.0312n 11000n 996.0938n -10000n 1035.1562n -10000n 1074.2188n -500n
+ 1113.2812n -500n 1152.3438n 25n 1191.4062n 25n 1230.4688n 11000n 1269.5312n 11000n
+ 1308.5938n -500n 1347.6562n -500n 1386.7188n 25n 1425.7812n 25n 1464.8438n -11000n
+ 1503.9062n -11000n 1542.9688n 500n 1582.0312n 500n 1621.0938n -25n 1660.1562n -25n
+ 1699.2188n 10000n 1738.2812n 10000n 1777.3438n -25n 1816.4062n -25n 1855.4688n -10000n
+ 1894.5312n -10000n 1933.5938n 25n 1972.6562n 25n 2011.7188n -500n 2050.7812n -500n
+ 2089.8438n 25n 2128.9062n 25n 2167.9688n 500n 2207.0312n 500n 2246.0938n -25n 2285.1562n -25n
+ 2324.2188n -500n 2363.2812n -500n 2402.3438n 2500n 2441.4062n 2500n 2480.4688n 500n
+ 2519.5312n 500n 2558.5938n -2500n 2597.6562n -2500n 2636.7188n -60n 2675.7812n -60n
+ 2714.8438n -55n 2753.9062n -55n 2792.9688n -50n 2832.0312n -50n 2871.0938n -45n 2910.1562n -45n
+ 2949.2188n -40n 2988.2812n -40n 3027.3438n -35n 3066.4062n -35n 3105.4688n -30n 3144.5312n -30n
+ 3183.5938n -25n 3222.6562n -25n 3261.7188n -20n 3300.7812n -20n 3339.8438n -15n 3378.9062n -15n
+ 3417.9688n -10n 3457.0312n -10n 3496.0938n -5n 3535.1562n -5n 3574.2188n 0n 3613.2812n 0n
+ 3652.3438n 5n 3691.4062n 5n 3730.4688n 10n 3769.5312n 10n 3808.5938n 15n 3847.6562n 15n
+ 3886.7188n 20n 3925.7812n 20n 3964.8438n 25n 4003.9062n 25n 4042.9688n 30n 4082.0312n 30n
+ 4121.0938n 35n 4160.1562n 35n 4199.2188n 40n 4238.2812n 40n 4277.3438n 45n 4316.4062n 45n
+ 4355.4688n 50n 4394.5312n 50n 4433.5938n 55n 4472.6562n 55n 4511.7188n 60n)
Iinn 0 inn PWL(0 0 19.5312n 0n 58.5938n -500n 97.6562n -500n 136.7188n 500n 175.7812n 500n 214.8438n 975n
+ 253.9062n 975n 292.9688n 1025n 332.0312n 1025n 371.0938n -10000n 410.1562n -10000n
+ 449.2188n -500n 488.2812n -500n 527.3438n -500n 566.4062n -500n 605.4688n 10000n
+ 644.5312n 10000n 683.5938n 500n 722.6562n 500n 761.7188n -1025n 800.7812n -1025n 839.8438n 25n
+ 878.9062n 25n 917.9688n -9000n 957.0312n -9000n 996.0938n 10000n 1035.1562n 10000n
+ 1074.2188n 500n 1113.2812n 500n 1152.3438n -25n 1191.4062n -25n 1230.4688n -9000n
+ 1269.5312n -9000n 1308.5938n 500n 1347.6562n 500n 1386.7188n -25n 1425.7812n -25n
+ 1464.8438n 9000n 1503.9062n 9000n 1542.9688n -500n 1582.0312n -500n 1621.0938n 25n
+ 1660.1562n 25n 1699.2188n -10000n 1738.2812n -10000n 1777.3438n 25n 1816.4062n 25n
+ 1855.4688n 10000n 1894.5312n 10000n 1933.5938n -25n 1972.6562n -25n 2011.7188n 500n
+ 2050.7812n 500n 2089.8438n -25n 2128.9062n -25n 2167.9688n -500n 2207.0312n -500n 2246.0938n 25n
+ 2285.1562n 25n 2324.2188n 500n 2363.2812n 500n 2402.3438n -2500n 2441.4062n -2500n
+ 2480.4688n -500n 2519.5312n -500n 2558.5938n 2500n 2597.6562n 2500n 2636.7188n 60n
+ 2675.7812n 60n 2714.8438n 55n 2753.9062n 55n 2792.9688n 50n 2832.0312n 50n 2871.0938n 45n
+ 2910.1562n 45n 2949.2188n 40n 2988.2812n 40n 3027.3438n 35n 3066.4062n 35n 3105.4688n 30n
+ 3144.5312n 30n 3183.5938n 25n 3222.6562n 25n 3261.7188n 20n 3300.7812n 20n 3339.8438n 15n
+ 3378.9062n 15n 3417.9688n 10n 3457.0312n 10n 3496.0938n 5n 3535.1562n 5n 3574.2188n 0n
+ 3613.2812n 0n 3652.3438n -5n 3691.4062n -5n 3730.4688n -10n 3769.5312n -10n 3808.5938n -15n
+ 3847.6562n -15n 3886.7188n -20n 3925.7812n -20n 3964.8438n -25n 4003.9062n -25n 4042.9688n -30n
+ 4082.0312n -30n 4121.0938n -35n 4160.1562n -35n 4199.2188n -40n 4238.2812n -40n 4277.3438n -45n
+ 4316.4062n -45n 4355.4688n -50n 4394.5312n -50n 4433.5938n -55n 4472.6562n -55n 4511.7188n -60n)

* comparator straight into the capture flop's D on the falling clock
Xcmp vdda_cmp vddd_cmp 0 inp inn icmp strobe eq eq_n decision_d comparator
Xcapture decision decision_n clk_n decision_d vddd vddd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(vdda) v(vddd) v(vddd_cmp) v(strobe) v(eq) v(inp) v(inn) i(Vcmp_a) i(Vcmp_d)
save v(clk) v(clk_n) v(decision_d) v(decision)
save v(xcmp.hold) v(xcmp.hold_n)
save v(strobe_logic) v(xls_strobe.in_b) v(eq_logic) v(xls_eq.in_b)
echo "comparator: transient over 59 periods"
* At the configuration's block options (reltol 1e-3) a 2 ns step limit, as in
* the whole-circuit benches, moves the delay by up to 4 ns and flips 50 nA
* decisions; 0.2 ns is within 0.3 ns of 0.1 ns at every corner.
tran 0.1n 4609.375n 0 0.2n
rusage all

* write the clocks, the decision path and every lv terminal for the post script
echo "comparator: writing comparator_waves.txt"
set wr_singlescale
set wr_vecnames
wrdata comparator_waves.txt v(clk) v(clk_n) v(strobe) v(decision_d) v(decision)
+ v(vddd) v(vddd_cmp) v(xcmp.hold) v(xcmp.hold_n)
+ v(strobe_logic) v(xls_strobe.in_b) v(eq_logic) v(xls_eq.in_b)

let period = 78.125e-9
let half_a = v(vdda)[0]/2
let decisions = 33
let steps = 25
let input_diff = v(inp) - v(inn)
let diff_at = vector(decisions + steps)

* sample the input difference at each strobe
let k = 1
while k le decisions + steps
  let rise_time = -1
  let diff_now = -1
  meas tran rise_time when v(strobe)=half_a rise=$&k
  if rise_time lt 0
    echo "comparator: strobe edge $&k not found"
    quit 1
  end
  meas tran diff_now find input_diff at=$&rise_time
  if diff_now lt -0.9
    echo "comparator: input sample $&k failed"
    quit 1
  end
  let diff_at[k-1] = diff_now
  let k = k + 1
end

* memory of a 20 uA period: the input difference at the strobe after +20u
* (decision 23, -50n) and after -20u (decision 25, +50n), against the same
* inputs in the staircase (decisions 41 and 51), referred to the input by the
* staircase's slope between them
let slope = (diff_at[50] - diff_at[40])/100e-9
if slope le 0
  echo "comparator: staircase slope not positive"
  quit 1
end
let memory_a = abs(diff_at[22] - diff_at[40])/slope
let memory_b = abs(diff_at[24] - diff_at[50])/slope
let memory_na = 1e9*memory_a
if memory_b gt memory_a
  let memory_na = 1e9*memory_b
end

* supply and input level over the staircase
let stair_start = (decisions + 1)*period
let stair_stop = (decisions + steps + 1)*period
let supply = -1
let supply_d = -1
meas tran supply avg i(Vcmp_a) from=$&stair_start to=$&stair_stop
meas tran supply_d avg i(Vcmp_d) from=$&stair_start to=$&stair_stop
let level_time = (decisions + 9)*period
let input_level = -1
meas tran input_level find v(inp) at=$&level_time

* kick-back while a 50 nA input is held
let kick = 0
let j = 3
while j le 4
  let rise_time = -1
  meas tran rise_time when v(strobe)=half_a rise=$&j
  let stop = rise_time + period/4
  let start_diff = -1
  let top = -1
  let bottom = -1
  meas tran start_diff find input_diff at=$&rise_time
  meas tran top max input_diff from=$&rise_time to=$&stop
  meas tran bottom min input_diff from=$&rise_time to=$&stop
  if (rise_time lt 0) or (start_diff lt -0.9) or (top lt -0.9) or (bottom lt -0.9)
    echo "comparator: kick-back measurement failed"
    quit 1
  end
  if top - start_diff gt kick
    let kick = top - start_diff
  end
  if start_diff - bottom gt kick
    let kick = start_diff - bottom
  end
  let j = j + 1
end

* report
if (supply lt 0) or (supply_d lt 0) or (input_level lt 0)
  echo "comparator: a measurement failed"
  quit 1
end
let supply_ua = supply*1e6
let supply_d_ua = supply_d*1e6
let kick_mv = kick*1e3
echo "cmp_memory_na = $&memory_na"
echo "cmp_supply_ua = $&supply_ua"
echo "cmp_supply_vddd_ua = $&supply_d_ua"
echo "cmp_input_v = $&input_level"
echo "cmp_kickback_mv = $&kick_mv"
.endc

.end
