zarth_rdff_1 retention through a collapsed VVDD behind zarth_hdrsw_x4, saved 0 and 1, with and without RESTORE

* one gated domain: header, discharge device on while SLEEP is high, flip-flop
* D reaches the flip-flop through a buffer on VVDD, so that it falls with the rail in sleep; a D held at the
* supply from outside the domain would forward-bias the drain of T1's PMOS into the collapsed core well
.subckt retention_domain d clk save restore sleep q vvdd tvdd
xhdr sleep tvdd vvdd 0 zarth_hdrsw_x4
xdis vvdd sleep 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1
xbn1 dn d 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xbp1 dn d vvdd vvdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xbn2 dg dn 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xbp2 dg dn vvdd vvdd sg13_lv_pmos w=1.12u l=0.13u ng=1
xdut dg clk save restore q tvdd 0 vvdd 0 zarth_rdff_1
.ends retention_domain

vtvdd tvdd 0 {vdd}
vwoken woken 0 {0.95*vdd}

* controls in ns: CLK high at 2, 12 and 10032, SAVE at 6 and 17, SLEEP from 22 to 10022, RESTORE at 10037
* SAVE and RESTORE are 1 ns wide at half swing, above the least widths that pulse_rdff_1 finds at ss
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0 12n 0 12.05n {vdd} 14n {vdd} 14.05n 0
+ 10032n 0 10032.05n {vdd} 10034n {vdd} 10034.05n 0)
vsave save 0 pwl(0 0 6n 0 6.05n {vdd} 7n {vdd} 7.05n 0 17n 0 17.05n {vdd} 18n {vdd} 18.05n 0)
vsleep sleep 0 pwl(0 0 22n 0 22.05n {vdd} 10022n {vdd} 10022.05n 0)
vrestore restore 0 pwl(0 0 10037n 0 10037.05n {vdd} 10038n {vdd} 10038.05n 0)

* D at the opposite value except from 10 ns to 16 ns, where it carries the value to save, before the buffer
vd0 d0 0 pwl(0 {vdd} 10n {vdd} 10.05n 0 16n 0 16.05n {vdd})
vd1 d1 0 pwl(0 0 10n 0 10.05n {vdd} 16n {vdd} 16.05n 0)

xs0 d0 clk save restore sleep qs0 vvdds0 tvdd retention_domain
xs1 d1 clk save restore sleep qs1 vvdds1 tvdd retention_domain
xc0 d0 clk save 0 sleep qc0 vvddc0 tvdd retention_domain
xc1 d1 clk save 0 sleep qc1 vvddc1 tvdd retention_domain

* trapezoidal integration rings on the discharged rail by several mV, far above its residual
.option method=gear

.control
tran 10p 10046n 0 20n

meas tran supply find v(tvdd) at=1n

* balloon after the first SAVE, core before the second
meas tran bl_first_s0 find v(xs0.xdut.bl) at=9.5n
meas tran bl_first_s1 find v(xs1.xdut.bl) at=9.5n
meas tran bl_first_c0 find v(xc0.xdut.bl) at=9.5n
meas tran bl_first_c1 find v(xc1.xdut.bl) at=9.5n
meas tran blb_first_s0 find v(xs0.xdut.blb) at=9.5n
meas tran blb_first_s1 find v(xs1.xdut.blb) at=9.5n
meas tran blb_first_c0 find v(xc0.xdut.blb) at=9.5n
meas tran blb_first_c1 find v(xc1.xdut.blb) at=9.5n
meas tran q_core_s0 find v(qs0) at=16.5n
meas tran q_core_s1 find v(qs1) at=16.5n
meas tran q_core_c0 find v(qc0) at=16.5n
meas tran q_core_c1 find v(qc1) at=16.5n

* balloon from the end of the second SAVE until RESTORE
meas tran bl_high_s0 max v(xs0.xdut.bl) from=20.5n to=10037n
meas tran bl_high_s1 max v(xs1.xdut.bl) from=20.5n to=10037n
meas tran bl_high_c0 max v(xc0.xdut.bl) from=20.5n to=10037n
meas tran bl_high_c1 max v(xc1.xdut.bl) from=20.5n to=10037n
meas tran bl_low_s0 min v(xs0.xdut.bl) from=20.5n to=10037n
meas tran bl_low_s1 min v(xs1.xdut.bl) from=20.5n to=10037n
meas tran bl_low_c0 min v(xc0.xdut.bl) from=20.5n to=10037n
meas tran bl_low_c1 min v(xc1.xdut.bl) from=20.5n to=10037n
meas tran blb_high_s0 max v(xs0.xdut.blb) from=20.5n to=10037n
meas tran blb_high_s1 max v(xs1.xdut.blb) from=20.5n to=10037n
meas tran blb_high_c0 max v(xc0.xdut.blb) from=20.5n to=10037n
meas tran blb_high_c1 max v(xc1.xdut.blb) from=20.5n to=10037n
meas tran blb_low_s0 min v(xs0.xdut.blb) from=20.5n to=10037n
meas tran blb_low_s1 min v(xs1.xdut.blb) from=20.5n to=10037n
meas tran blb_low_c0 min v(xc0.xdut.blb) from=20.5n to=10037n
meas tran blb_low_c1 min v(xc1.xdut.blb) from=20.5n to=10037n

* collapse below 0.1 V, rail from 100 ns after SLEEP rises, wake above 95% of the supply
meas tran collapse_s0 when v(vvdds0)=0.1 fall=1
meas tran collapse_s1 when v(vvdds1)=0.1 fall=1
meas tran collapse_c0 when v(vvddc0)=0.1 fall=1
meas tran collapse_c1 when v(vvddc1)=0.1 fall=1
meas tran rail_high_s0 max v(vvdds0) from=122n to=10022n
meas tran rail_high_s1 max v(vvdds1) from=122n to=10022n
meas tran rail_high_c0 max v(vvddc0) from=122n to=10022n
meas tran rail_high_c1 max v(vvddc1) from=122n to=10022n
meas tran rail_low_s0 min v(vvdds0) from=122n to=10022n
meas tran rail_low_s1 min v(vvdds1) from=122n to=10022n
meas tran rail_low_c0 min v(vvddc0) from=122n to=10022n
meas tran rail_low_c1 min v(vvddc1) from=122n to=10022n
meas tran wake_s0 when v(vvdds0)=v(woken) rise=1 td=10022n
meas tran wake_s1 when v(vvdds1)=v(woken) rise=1 td=10022n
meas tran wake_c0 when v(vvddc0)=v(woken) rise=1 td=10022n
meas tran wake_c1 when v(vvddc1)=v(woken) rise=1 td=10022n

* core after the wake clock, and Q at the end
meas tran q_opposite_s0 find v(qs0) at=10036n
meas tran q_opposite_s1 find v(qs1) at=10036n
meas tran q_opposite_c0 find v(qc0) at=10036n
meas tran q_opposite_c1 find v(qc1) at=10036n
meas tran q_end_s0 find v(qs0) at=10045n
meas tran q_end_s1 find v(qs1) at=10045n
meas tran q_end_c0 find v(qc0) at=10045n
meas tran q_end_c1 find v(qc1) at=10045n

* the sequence itself, each bit within 10% of its rail
let high = 0.9 * supply
let low = 0.1 * supply
let core_ok = q_core_s0 lt low and q_core_c0 lt low and q_core_s1 gt high and q_core_c1 gt high
let opposite_ok = q_opposite_s0 gt high and q_opposite_c0 gt high and q_opposite_s1 lt low and q_opposite_c1 lt low
let fell_ok = collapse_s0 gt 22e-9 and collapse_s1 gt 22e-9 and collapse_c0 gt 22e-9 and collapse_c1 gt 22e-9
let fell_ok = fell_ok and collapse_s0 lt 10022e-9 and collapse_s1 lt 10022e-9
let fell_ok = fell_ok and collapse_c0 lt 10022e-9 and collapse_c1 lt 10022e-9
let woke_ok = wake_s0 lt 10032e-9 and wake_s1 lt 10032e-9 and wake_c0 lt 10032e-9 and wake_c1 lt 10032e-9
let sequence_ok = core_ok and opposite_ok and fell_ok and woke_ok

* Q against the saved value, and against the opposite one without RESTORE
let q_error_0_v = abs(q_end_s0)
let q_error_1_v = abs(supply - q_end_s1)
let restored = vector(2) * 0
let restored[0] = q_error_0_v
let restored[1] = q_error_1_v
let q_error_v = vecmax(restored)
let control_error_0_v = abs(supply - q_end_c0)
let control_error_1_v = abs(q_end_c1)
let control = vector(2) * 0
let control[0] = control_error_0_v
let control[1] = control_error_1_v
let control_error_v = vecmax(control)

* balloon nodes against the rail of the bit each must hold, after the first SAVE and from the second on
let balloon = vector(24) * 0
let balloon[0] = abs(supply - bl_first_s0)
let balloon[1] = abs(blb_first_s0)
let balloon[2] = abs(bl_first_s1)
let balloon[3] = abs(supply - blb_first_s1)
let balloon[4] = abs(supply - bl_first_c0)
let balloon[5] = abs(blb_first_c0)
let balloon[6] = abs(bl_first_c1)
let balloon[7] = abs(supply - blb_first_c1)
let balloon[8] = abs(bl_high_s0)
let balloon[9] = abs(bl_low_s0)
let balloon[10] = abs(supply - blb_high_s0)
let balloon[11] = abs(supply - blb_low_s0)
let balloon[12] = abs(supply - bl_high_s1)
let balloon[13] = abs(supply - bl_low_s1)
let balloon[14] = abs(blb_high_s1)
let balloon[15] = abs(blb_low_s1)
let balloon[16] = abs(bl_high_c0)
let balloon[17] = abs(bl_low_c0)
let balloon[18] = abs(supply - blb_high_c0)
let balloon[19] = abs(supply - blb_low_c0)
let balloon[20] = abs(supply - bl_high_c1)
let balloon[21] = abs(supply - bl_low_c1)
let balloon[22] = abs(blb_high_c1)
let balloon[23] = abs(blb_low_c1)
let balloon_droop_v = vecmax(balloon)

let rail = vector(8) * 0
let rail[0] = abs(rail_high_s0)
let rail[1] = abs(rail_low_s0)
let rail[2] = abs(rail_high_s1)
let rail[3] = abs(rail_low_s1)
let rail[4] = abs(rail_high_c0)
let rail[5] = abs(rail_low_c0)
let rail[6] = abs(rail_high_c1)
let rail[7] = abs(rail_low_c1)
let rail_residual_v = vecmax(rail)

* a run in which the rail or the core did not do its part prints no figure
if sequence_ok
echo "q_error_v = $&q_error_v"
echo "q_error_0_v = $&q_error_0_v"
echo "q_error_1_v = $&q_error_1_v"
echo "control_error_v = $&control_error_v"
echo "control_error_0_v = $&control_error_0_v"
echo "control_error_1_v = $&control_error_1_v"
echo "balloon_droop_v = $&balloon_droop_v"
echo "rail_residual_v = $&rail_residual_v"
else
echo "sequence broken: core $&core_ok, opposite $&opposite_ok, collapse $&fell_ok, wake $&woke_ok"
end
.endc
.end
