okesigma comparator

* supplies, with ammeters on the comparator pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmp_a vdda vdda_cmp 0
Vcmp_d vddd vddd_cmp 0

* strobe and equalise from logic-level sources, each through 100 Ohm into a
* kit buffer and a level shifter, as each logic output reaches the core.
* The strobe is high from 0 to T/2; eq rises at T/4, after the logic has
* captured the decision, and falls at 3T/4.
Vstrobe strobe_source 0 PWL(0 0 0.2n {vddd} 39.0625n {vddd} 39.2625n 0 78.125n 0) r=0
Rstrobe strobe_source strobe_logic_in 100
Xbuf_strobe strobe_logic strobe_logic_in vddd 0 sg13g2_buf_2
Xls_strobe vdda vddd 0 strobe_logic strobe strobe_b level_shifter
Veq eq_source 0 PWL(0 0 19.53125n 0 19.73125n {vddd} 58.59375n {vddd} 58.79375n 0 78.125n 0) r=0
Req eq_source eq_logic_in 100
Xbuf_eq eq_logic eq_logic_in vddd 0 sg13g2_buf_2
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
* 26 then -150n to +150n in 20n steps.
* Decision 17 is a -1u period straight after +20u, 18 is +50n after -1u,
* and 23 and 25 give the memory left by a 20u period of either sign.
Iinp 0 inp PWL(0 0 19.5312n 0n 58.5938n 500n 97.6562n 500n 136.7188n -500n 175.7812n -500n
+ 214.8438n 1025n 253.9062n 1025n 292.9688n 975n 332.0312n 975n 371.0938n 10000n 410.1562n 10000n
+ 449.2188n 500n 488.2812n 500n 527.3438n -1500n 566.4062n -1500n 605.4688n -10000n 644.5312n -10000n
+ 683.5938n -500n 722.6562n -500n 761.7188n -975n 800.7812n -975n 839.8438n -25n 878.9062n -25n
+ 917.9688n 11000n 957.0312n 11000n 996.0938n -10000n 1035.1562n -10000n 1074.2188n -500n 1113.2812n -500n
+ 1152.3438n 25n 1191.4062n 25n 1230.4688n 11000n 1269.5312n 11000n 1308.5938n -500n 1347.6562n -500n
+ 1386.7188n 25n 1425.7812n 25n 1464.8438n -11000n 1503.9062n -11000n 1542.9688n 500n 1582.0312n 500n
+ 1621.0938n -25n 1660.1562n -25n 1699.2188n 10000n 1738.2812n 10000n 1777.3438n -25n 1816.4062n -25n
+ 1855.4688n -10000n 1894.5312n -10000n 1933.5938n 25n 1972.6562n 25n 2011.7188n -75n 2050.7812n -75n
+ 2089.8438n -65n 2128.9062n -65n 2167.9688n -55n 2207.0312n -55n 2246.0938n -45n 2285.1562n -45n
+ 2324.2188n -35n 2363.2812n -35n 2402.3438n -25n 2441.4062n -25n 2480.4688n -15n 2519.5312n -15n
+ 2558.5938n -5n 2597.6562n -5n 2636.7188n 5n 2675.7812n 5n 2714.8438n 15n 2753.9062n 15n
+ 2792.9688n 25n 2832.0312n 25n 2871.0938n 35n 2910.1562n 35n 2949.2188n 45n 2988.2812n 45n
+ 3027.3438n 55n 3066.4062n 55n 3105.4688n 65n 3144.5312n 65n 3183.5938n 75n)
Iinn 0 inn PWL(0 0 19.5312n 0n 58.5938n -500n 97.6562n -500n 136.7188n 500n 175.7812n 500n
+ 214.8438n 975n 253.9062n 975n 292.9688n 1025n 332.0312n 1025n 371.0938n -10000n 410.1562n -10000n
+ 449.2188n -500n 488.2812n -500n 527.3438n -500n 566.4062n -500n 605.4688n 10000n 644.5312n 10000n
+ 683.5938n 500n 722.6562n 500n 761.7188n -1025n 800.7812n -1025n 839.8438n 25n 878.9062n 25n
+ 917.9688n -9000n 957.0312n -9000n 996.0938n 10000n 1035.1562n 10000n 1074.2188n 500n 1113.2812n 500n
+ 1152.3438n -25n 1191.4062n -25n 1230.4688n -9000n 1269.5312n -9000n 1308.5938n 500n 1347.6562n 500n
+ 1386.7188n -25n 1425.7812n -25n 1464.8438n 9000n 1503.9062n 9000n 1542.9688n -500n 1582.0312n -500n
+ 1621.0938n 25n 1660.1562n 25n 1699.2188n -10000n 1738.2812n -10000n 1777.3438n 25n 1816.4062n 25n
+ 1855.4688n 10000n 1894.5312n 10000n 1933.5938n -25n 1972.6562n -25n 2011.7188n 75n 2050.7812n 75n
+ 2089.8438n 65n 2128.9062n 65n 2167.9688n 55n 2207.0312n 55n 2246.0938n 45n 2285.1562n 45n
+ 2324.2188n 35n 2363.2812n 35n 2402.3438n 25n 2441.4062n 25n 2480.4688n 15n 2519.5312n 15n
+ 2558.5938n 5n 2597.6562n 5n 2636.7188n -5n 2675.7812n -5n 2714.8438n -15n 2753.9062n -15n
+ 2792.9688n -25n 2832.0312n -25n 2871.0938n -35n 2910.1562n -35n 2949.2188n -45n 2988.2812n -45n
+ 3027.3438n -55n 3066.4062n -55n 3105.4688n -65n 3144.5312n -65n 3183.5938n -75n)

* comparator loaded by a logic input
Xcmp vdda_cmp vddd_cmp 0 inp inn icmp strobe eq eq_n out comparator
Xload out_buffered out vddd 0 sg13g2_buf_1

.control
set num_threads=1
save v(vdda) v(vddd) v(strobe) v(eq) v(out) v(inp) v(inn) i(Vcmp_a) i(Vcmp_d)
echo "comparator: transient over 42 periods"
* At the configuration's block options (reltol 1e-3) a 2 ns step limit, as in
* the whole-circuit benches, moves the delay by up to 4 ns and flips 50 nA
* decisions; 0.2 ns is within 0.3 ns of 0.1 ns at every corner.
tran 0.1n 3281.25n 0 0.2n
rusage all

* expected decisions, then the staircase
let period = 78.125e-9
let half_a = v(vdda)[0]/2
let half_d = v(vddd)[0]/2
compose expect values 1 0 1 0 1 1 0 0 0 1 0 1 0 0 1 1 0 1 0 1 0 1 0 0 1
let decisions = 25
let steps = 16
let input_diff = v(inp) - v(inn)
let diff_at = vector(decisions + steps)

* check each decision a quarter period after the strobe and again just before it falls
let errors = 0
let worst_delay = 0
let k = 1
while k le decisions + steps
  let edge = k + 1
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when v(strobe)=half_a rise=$&edge
  meas tran fall_time when v(strobe)=half_a fall=$&edge
  if (rise_time lt 0) or (fall_time lt rise_time)
    echo "comparator: strobe edge $&edge not found"
    quit 1
  end
  let early = rise_time + period/4
  let late = fall_time - 0.2e-9
  let out_early = -1
  let out_late = -1
  let diff_now = -1
  meas tran out_early find v(out) at=$&early
  meas tran out_late find v(out) at=$&late
  meas tran diff_now find input_diff at=$&rise_time
  if (out_early lt -0.5) or (out_late lt -0.5) or (diff_now lt -0.9)
    echo "comparator: output sample $&k failed"
    quit 1
  end
  let diff_at[k-1] = diff_now
  let bit = out_early gt half_d
  let held = out_late gt half_d
  if k le decisions
    if (bit ne expect[k-1]) or (held ne expect[k-1])
      let errors = errors + 1
      echo "comparator: wrong decision $&k"
    end
    if k gt 1
      if expect[k-1] ne expect[k-2]
        let out_time = -1
        meas tran out_time when v(out)=half_d cross=1 td=$&rise_time
        if (out_time gt rise_time) and (out_time lt early)
          let delay = out_time - rise_time
          if delay gt worst_delay
            let worst_delay = delay
          end
        else
          let errors = errors + 1
          echo "comparator: no output edge $&k"
        end
      end
    end
  else
    if k eq decisions + 1
      let zeros = 0
      let changes = 0
      let previous = bit
    end
    if bit eq 0
      let zeros = zeros + 1
    end
    if bit ne previous
      let changes = changes + 1
    end
    let previous = bit
  end
  let k = k + 1
end

* threshold from the staircase, valid only for one clean switch
let threshold_na = -150 + 20*zeros - 10

* memory of a 20 uA period: the input difference at the strobe after +20u
* (decision 23, -50n) and after -20u (decision 25, +50n), against the same
* inputs in the staircase (decisions 31 and 36), referred to the input by the
* staircase's slope between them
let slope = (diff_at[35] - diff_at[30])/100e-9
if slope le 0
  echo "comparator: staircase slope not positive"
  quit 1
end
let memory_a = abs(diff_at[22] - diff_at[30])/slope
let memory_b = abs(diff_at[24] - diff_at[35])/slope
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
  let edge = j + 1
  let rise_time = -1
  meas tran rise_time when v(strobe)=half_a rise=$&edge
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
if (supply lt 0) or (supply_d lt 0) or (input_level lt 0) or (worst_delay le 0)
  echo "comparator: a measurement failed"
  quit 1
end
let delay_ns = worst_delay*1e9
let supply_ua = supply*1e6
let supply_d_ua = supply_d*1e6
let kick_mv = kick*1e3
echo "cmp_errors = $&errors"
echo "cmp_delay_ns = $&delay_ns"
echo "cmp_memory_na = $&memory_na"
echo "cmp_supply_ua = $&supply_ua"
echo "cmp_supply_vddd_ua = $&supply_d_ua"
echo "cmp_input_v = $&input_level"
echo "cmp_kickback_mv = $&kick_mv"
if changes eq 1
  echo "cmp_threshold_na = $&threshold_na"
else
  echo "comparator: staircase switched $&changes times"
end
.endc

.end
