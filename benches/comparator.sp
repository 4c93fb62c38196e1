okesigma comparator

* supplies, with ammeters on the comparator pins
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcmp_a vdda vdda_cmp 0
Vcmp_d vddd vddd_cmp 0

* strobe from a logic buffer through a level shifter
Vstrobe strobe_source 0 PWL(0 0 0.2n {vddd} 39.0625n {vddd} 39.2625n 0 78.125n 0) r=0
Rstrobe strobe_source strobe_logic_in 100
Xbuf_strobe strobe_logic strobe_logic_in vddd 0 sg13g2_buf_2
Xls_strobe vdda vddd 0 strobe_logic strobe strobe_n level_shifter

* bias current
Ibn vdda ibn 5u

* integrator outputs as Norton sources, ramped while the DAC pulse is on
* Differential input per period, common part in parentheses: +1u, -1u, +50n (+1u), -50n (+1u), +20u,
* +1u, -1u (-1u), -20u, -1u, +50n (-1u), -50n, +20u (+1u), -20u, -1u, +50n, then -150n to +150n in 20n steps.
Iinp 0 inp PWL( 0 0 19.5312n -500n 58.5938n 500n 97.6562n 500n 136.719n -500n 175.781n -500n
+ 214.844n 1025n 253.906n 1025n 292.969n 975n 332.031n 975n 371.094n 10000n 410.156n 10000n
+ 449.219n 500n 488.281n 500n 527.344n -1500n 566.406n -1500n 605.469n -10000n 644.531n -10000n
+ 683.594n -500n 722.656n -500n 761.719n -975n 800.781n -975n 839.844n -25n 878.906n -25n
+ 917.969n 11000n 957.031n 11000n 996.094n -10000n 1035.16n -10000n 1074.22n -500n 1113.28n -500n
+ 1152.34n 25n 1191.41n 25n 1230.47n -75n 1269.53n -75n 1308.59n -65n 1347.66n -65n 1386.72n -55n
+ 1425.78n -55n 1464.84n -45n 1503.91n -45n 1542.97n -35n 1582.03n -35n 1621.09n -25n 1660.16n -25n
+ 1699.22n -15n 1738.28n -15n 1777.34n -5n 1816.41n -5n 1855.47n 5n 1894.53n 5n 1933.59n 15n
+ 1972.66n 15n 2011.72n 25n 2050.78n 25n 2089.84n 35n 2128.91n 35n 2167.97n 45n 2207.03n 45n
+ 2246.09n 55n 2285.16n 55n 2324.22n 65n 2363.28n 65n 2402.34n 75n)
Iinn 0 inn PWL( 0 0 19.5312n 500n 58.5938n -500n 97.6562n -500n 136.719n 500n 175.781n 500n
+ 214.844n 975n 253.906n 975n 292.969n 1025n 332.031n 1025n 371.094n -10000n 410.156n -10000n
+ 449.219n -500n 488.281n -500n 527.344n -500n 566.406n -500n 605.469n 10000n 644.531n 10000n
+ 683.594n 500n 722.656n 500n 761.719n -1025n 800.781n -1025n 839.844n 25n 878.906n 25n
+ 917.969n -9000n 957.031n -9000n 996.094n 10000n 1035.16n 10000n 1074.22n 500n 1113.28n 500n
+ 1152.34n -25n 1191.41n -25n 1230.47n 75n 1269.53n 75n 1308.59n 65n 1347.66n 65n 1386.72n 55n
+ 1425.78n 55n 1464.84n 45n 1503.91n 45n 1542.97n 35n 1582.03n 35n 1621.09n 25n 1660.16n 25n
+ 1699.22n 15n 1738.28n 15n 1777.34n 5n 1816.41n 5n 1855.47n -5n 1894.53n -5n 1933.59n -15n
+ 1972.66n -15n 2011.72n -25n 2050.78n -25n 2089.84n -35n 2128.91n -35n 2167.97n -45n 2207.03n -45n
+ 2246.09n -55n 2285.16n -55n 2324.22n -65n 2363.28n -65n 2402.34n -75n)
Rsource_p inp 0 5Meg
Csource_p inp 0 50f
Rsource_n inn 0 5Meg
Csource_n inn 0 50f

* comparator loaded by a logic input
Xcmp vdda_cmp vddd_cmp 0 inp inn ibn strobe out comparator
Xload out_buffered out vddd 0 sg13g2_buf_1

.control
set num_threads=1
option method=gear reltol=1e-4
save v(vdda) v(vddd) v(strobe) v(out) v(inp) v(inn) i(Vcmp_a) i(Vcmp_d)
echo "comparator: transient over 32 periods"
tran 10p 2500n 0 100p

* expected decisions, then the staircase
let period = 78.125e-9
let half_a = v(vdda)[0]/2
let half_d = v(vddd)[0]/2
compose expect values 1 0 1 0 1 1 0 0 0 1 0 1 0 0 1
let decisions = 15
let steps = 16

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
  meas tran out_early find v(out) at=$&early
  meas tran out_late find v(out) at=$&late
  if (out_early lt -0.5) or (out_late lt -0.5)
    echo "comparator: output sample $&k failed"
    quit 1
  end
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

* supply and input level over the staircase
let supply = -1
let supply_d = -1
meas tran supply avg i(Vcmp_a) from=1250n to=2500n
meas tran supply_d avg i(Vcmp_d) from=1250n to=2500n
let input_level = -1
meas tran input_level find v(inp) at=1795n

* kick-back while a 50 nA input is held
let input_diff = v(inp) - v(inn)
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
