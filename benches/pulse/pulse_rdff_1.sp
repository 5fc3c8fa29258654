zarth_rdff_1: least SAVE width that overwrites the balloon and least RESTORE width that flips the loop, both bits

* set-up in ns, 50 ps edges: CLK high from 0.5 to 1.5 takes the first bit of D, SAVE high from 2 to 5 copies it
* into the balloon, D turns at 5.5 and CLK high from 6 to 7 takes the other bit into the core
* the pulse under test rises at 9 ns on SAVE (saving=1) or RESTORE (saving=0) with 50 ps linear edges, so
* width_ns is its width at half swing
.param first=0 saving=1 width_ns=4.06
vtvdd tvdd 0 {vdd}
vvdd vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.5n {vdd} 1.55n 0 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0)
vd d 0 pwl(0 {first*vdd} 5.5n {first*vdd} 5.55n {(1-first)*vdd})
vsave save 0 pwl(0 0 2n 0 2.05n {vdd} 5n {vdd} 5.05n 0 9n 0 9.05n {saving*vdd} {(9+width_ns)*1e-9} {saving*vdd}
+ {(9.05+width_ns)*1e-9} 0)
vrestore restore 0 pwl(0 0 9n 0 9.05n {(1-saving)*vdd} {(9+width_ns)*1e-9} {(1-saving)*vdd}
+ {(9.05+width_ns)*1e-9} 0)
xdut d clk save restore q tvdd 0 vdd 0 zarth_rdff_1

.control
* brackets in ns, none below 0.05 ns, where the pulse would lose its top
set save_short = 0.06
set save_long = 4.06
set restore_short = 0.06
set restore_long = 4.06

* SAVE writes the core's bit over the balloon's, and RESTORE writes the balloon's bit over the core's
* a pulse writes when, 2 ns after its falling edge crosses half swing, A, R, Q and BL are within 10% of the
* written bit's rail and X, B and BLB within 10% of the other
* step 0 tries the short end, step 1 the long end, and steps 2 to 13 halve the bracket
foreach saving 1 0
  foreach bit 1 0
    if $saving eq 1
      set operation = save
      set low = $save_short
      set high = $save_long
      let first = 1 - $bit
    else
      set operation = restore
      set low = $restore_short
      set high = $restore_long
      let first = $bit
    end
    set firstv = "$&first"
    alterparam first = $firstv
    alterparam saving = $saving
    foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13
      set width = $low
      if $step eq 1
        set width = $high
      end
      if $step gt 1
        let middle = ($low + $high) / 2
        set width = "$&middle"
      end
      alterparam width_ns = $width
      reset
      let stop = (9.025 + $width + 2) * 1e-9
      set stopv = "$&stop"
      tran 1p $stopv 0 10p

      * set-up
      meas tran a_before find v(xdut.a) at=8.9n
      meas tran x_before find v(xdut.x) at=8.9n
      meas tran b_before find v(xdut.b) at=8.9n
      meas tran r_before find v(xdut.r) at=8.9n
      meas tran q_before find v(q) at=8.9n
      meas tran bl_before find v(xdut.bl) at=8.9n
      meas tran blb_before find v(xdut.blb) at=8.9n
      let supply = v(vdd)[0]
      let band = 0.1 * supply
      let core = (1 - $firstv) * supply
      let balloon = $firstv * supply
      let ready = abs(a_before - core) le band and abs(r_before - core) le band and abs(q_before - core) le band
      let ready = ready and abs(x_before - supply + core) le band and abs(b_before - supply + core) le band
      let ready = ready and abs(bl_before - balloon) le band and abs(blb_before - supply + balloon) le band
      if ready eq 0
        echo "Error: $operation of $bit at $width ns, the set-up did not leave the balloon at $firstv and the core at the other bit"
        quit
      end

      * written bit, at the end of the run
      let last = length(time) - 1
      let level = $bit * supply
      let other = supply - level
      let written = abs(v(xdut.a)[last] - level) le band and abs(v(xdut.r)[last] - level) le band
      let written = written and abs(v(q)[last] - level) le band and abs(v(xdut.bl)[last] - level) le band
      let written = written and abs(v(xdut.x)[last] - other) le band and abs(v(xdut.b)[last] - other) le band
      let written = written and abs(v(xdut.blb)[last] - other) le band
      set writes = "$&written"
      echo "$operation of $bit, step $step, $width ns, writes $writes"

      if $step eq 0
        set short_writes = $writes
      end
      if $step eq 1
        if $writes eq $short_writes
          echo "Error: $operation of $bit, not bracketed, $low ns and $high ns both give $writes"
          quit
        end
        if $short_writes eq 1
          echo "Error: $operation of $bit, the short end writes and the long end does not"
          quit
        end
      end
      if $step gt 1
        if $writes eq 1
          set high = $width
        else
          set low = $width
        end
      end
    end
    set $operation$bit = $high
  end
end

* save_1_ns writes 1 over 0 and restore_1_ns restores 1 over 0, and each figure takes the slower bit
echo "save_1_ns = $save1"
echo "save_0_ns = $save0"
echo "restore_1_ns = $restore1"
echo "restore_0_ns = $restore0"
let save_min_ns = $save1
if $save0 gt $save1
  let save_min_ns = $save0
end
let restore_min_ns = $restore1
if $restore0 gt $restore1
  let restore_min_ns = $restore0
end
echo "save_min_ns = $&save_min_ns"
echo "restore_min_ns = $&restore_min_ns"
.endc
.end
