zarth_rdff_1: longest clock-high time for which node b keeps Q within 10 percent of its rail

* x0 stores 0 and x1 stores 1 at the first clock fall; the clock rises at 0.6 ns, D turns to the other bit at
* 0.9 ns, so that T2 leaks the other level into b, and the clock falls again 10^thigh_log ns after its rise
.param thigh_log=0
.param fall_ns={0.6 + pow(10, thigh_log)}
vtvdd tvdd 0 {vdd}
vvdd vdd 0 {vdd}
vtvss tvss 0 0
vvss vss 0 0
vheld held 0 0
vclk clk 0 pwl(0 {vdd} 0.0845n {vdd} 0.1155n 0 0.5845n 0 0.6155n {vdd} {(fall_ns - 0.0155)*1e-9} {vdd}
+ {(fall_ns + 0.0155)*1e-9} 0)
vd0 d0 0 pwl(0 0 0.8845n 0 0.9155n {vdd})
vd1 d1 0 pwl(0 {vdd} 0.8845n {vdd} 0.9155n 0)
x0 d0 clk held held q0 tvdd tvss vdd vss zarth_rdff_1
x1 d1 clk held held q1 tvdd tvss vdd vss zarth_rdff_1

* at the default reltol of 1e-3 every step may move b by a millivolt, which hides its drift over a long high
* phase; 1e-5 keeps the time within 0.2 percent of a run with five times as many steps
.option reltol=1e-5

.control
* each trial holds the clock high for 10^searched ns; ngspice passes a time on with six digits, so the window
* and the stop keep a margin of 1e-5 of the time
* step 0 tries the short end, step 1 the long end, and steps 2 to 15 halve the bracket, for each bit
foreach bit 0 1
  set low = 0
  set high = 8
  foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    set searched = $low
    if $step eq 1
      set searched = $high
    end
    if $step gt 1
      let middle = ($low + $high) / 2
      set searched = "$&middle"
    end
    alterparam thigh_log = $searched
    reset
    let fall = (0.6 + 10^($searched)) * 1e-9
    let margin = 1e-5 * fall
    let stop = fall + 1e-9 + margin
    let window = fall - 0.0155e-9 - margin
    set stopv = "$&stop"
    set windowv = "$&window"
    let tmax = stop / 1000
    set tmaxv = "$&tmax"
    tran 1p $stopv 0 $tmaxv
    let supply = v(vdd)[0]
    let rail = $bit * supply
    meas tran q_least min v(q$bit) from=0.5845n to=$windowv
    meas tran q_most max v(q$bit) from=0.5845n to=$windowv
    let q_after = v(q$bit)[length(v(q$bit)) - 1]
    let held = (abs(q_least - rail) le 0.1 * supply) and (abs(q_most - rail) le 0.1 * supply)
    let okv = held and (abs(q_after - (supply - rail)) le 0.1 * supply)
    set okv = "$&okv"
    if $step eq 0
      set ok_low = $okv
    end
    if $step eq 1
      if $okv eq $ok_low
        echo "Error: storing $bit, not bracketed, 10^$low and 10^$high ns both give $okv"
        quit
      end
      if $ok_low eq 0
        echo "Error: storing $bit, the short end fails and the long end passes"
        quit
      end
    end
    if $step gt 1
      if $okv eq $ok_low
        set low = $searched
      else
        set high = $searched
      end
    end
  end
  let keeps = 10^(($low + $high) / 2)
  echo "storing $bit keeps q for $&keeps ns"
  set keeps$bit = "$&keeps"
end

* the shorter of the two bits
let clk_high_max_ns = $keeps0
if $keeps1 lt $keeps0
  let clk_high_max_ns = $keeps1
end
echo "clk_high_max_ns = $&clk_high_max_ns"
.endc
.end
