sleep cycle of four zarth_rdff_1 behind one zarth_hdrsw_x4: energy, sleep current, awake leakage and break-even time

* four flip-flops on one gated rail, holding 0, 1, 0 and 1; a D of 1 is tied to the gated rail, so that it
* falls with VVDD in sleep and does not forward-bias T1's PMOS into the collapsed core well
.subckt sleep_domain clk save restore sleep vvdd tvdd
xhdr sleep tvdd vvdd 0 zarth_hdrsw_x4
xff0 0 clk save restore q0 tvdd 0 vvdd 0 zarth_rdff_1
xff1 vvdd clk save restore q1 tvdd 0 vvdd 0 zarth_rdff_1
xff2 0 clk save restore q2 tvdd 0 vvdd 0 zarth_rdff_1
xff3 vvdd clk save restore q3 tvdd 0 vvdd 0 zarth_rdff_1
.ends sleep_domain

* cycle: load at 2 ns, SAVE at 10 ns, SLEEP from 15 ns to 1015 ns, RESTORE at 1025 ns
vtvdd tvdd 0 {vdd}
vhigh high 0 {vdd}
vwoken woken 0 {0.95*vdd}
vclk clk 0 pwl(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
vsave save 0 pwl(0 0 10n 0 10.05n {vdd} 12n {vdd} 12.05n 0)
vsleep sleep 0 pwl(0 0 15n 0 15.05n {vdd} 1015n {vdd} 1015.05n 0)
vrestore restore 0 pwl(0 0 1025n 0 1025.05n {vdd} 1027n {vdd} 1027.05n 0)
xcycle clk save restore sleep vvdd tvdd sleep_domain

* the discharge device has a gate source of its own, so that its drive is not counted
vdischarge discharge 0 pwl(0 0 15n 0 15.05n {vdd} 1015n {vdd} 1015.05n 0)
xdis vvdd discharge 0 0 sg13_lv_nmos w=1.0u l=0.13u ng=1

* long sleep without the discharge device, and awake with the clock stopped, each at its operating point
vtvdd_asleep tvdd_asleep 0 {vdd}
vtvdd_awake tvdd_awake 0 {vdd}
xasleep 0 0 0 high vvdd_asleep tvdd_asleep sleep_domain
xawake 0 0 0 0 vvdd_awake tvdd_awake sleep_domain

* the states are held by .ic while the operating point is found and then released; at tt the solver falls
* back to gmin stepping on the floating VVDD of the asleep domain, and that drops a .nodeset
* the balloons of the cycle hold 1, 1, 0 and 0 before SAVE, so that SAVE writes one bit each way
.ic v(xcycle.xff0.bl)={vdd} v(xcycle.xff0.blb)=0 v(xcycle.xff1.bl)={vdd} v(xcycle.xff1.blb)=0
.ic v(xcycle.xff2.bl)=0 v(xcycle.xff2.blb)={vdd} v(xcycle.xff3.bl)=0 v(xcycle.xff3.blb)={vdd}

* the asleep and awake domains hold the data of the cycle
.ic v(xasleep.xff0.bl)=0 v(xasleep.xff0.blb)={vdd} v(xasleep.xff1.bl)={vdd} v(xasleep.xff1.blb)=0
.ic v(xasleep.xff2.bl)=0 v(xasleep.xff2.blb)={vdd} v(xasleep.xff3.bl)={vdd} v(xasleep.xff3.blb)=0
.ic v(xawake.xff0.bl)=0 v(xawake.xff0.blb)={vdd} v(xawake.xff1.bl)={vdd} v(xawake.xff1.blb)=0
.ic v(xawake.xff2.bl)=0 v(xawake.xff2.blb)={vdd} v(xawake.xff3.bl)={vdd} v(xawake.xff3.blb)=0
.ic v(xawake.xff0.a)=0 v(xawake.xff0.r)=0 v(xawake.xff0.x)={vdd} v(xawake.xff0.b)={vdd}
.ic v(xawake.xff1.a)={vdd} v(xawake.xff1.r)={vdd} v(xawake.xff1.x)=0 v(xawake.xff1.b)=0
.ic v(xawake.xff2.a)=0 v(xawake.xff2.r)=0 v(xawake.xff2.x)={vdd} v(xawake.xff2.b)={vdd}
.ic v(xawake.xff3.a)={vdd} v(xawake.xff3.r)={vdd} v(xawake.xff3.x)=0 v(xawake.xff3.b)=0

.option method=gear

.control
* a longer step than 1 ns leaves the charge integrals below off by tens of percent
tran 10p 1045n 0 1n

meas tran supply find v(tvdd) at=1n

* the cycle did its work: saved, collapsed below 0.1 V, woke above 95% and restored
meas tran q_saved_0 find v(xcycle.q0) at=9n
meas tran q_saved_1 find v(xcycle.q1) at=9n
meas tran bl_saved_0 find v(xcycle.xff0.bl) at=14n
meas tran bl_saved_1 find v(xcycle.xff1.bl) at=14n
meas tran bl_saved_2 find v(xcycle.xff2.bl) at=14n
meas tran bl_saved_3 find v(xcycle.xff3.bl) at=14n
meas tran collapse when v(vvdd)=0.1 fall=1
meas tran wake when v(vvdd)=v(woken) rise=1 td=1015n
meas tran q_end_0 find v(xcycle.q0) at=1040n
meas tran q_end_1 find v(xcycle.q1) at=1040n
meas tran q_end_2 find v(xcycle.q2) at=1040n
meas tran q_end_3 find v(xcycle.q3) at=1040n
meas tran q_awake_0 find v(xawake.q0) at=1040n
meas tran q_awake_1 find v(xawake.q1) at=1040n
meas tran q_awake_2 find v(xawake.q2) at=1040n
meas tran q_awake_3 find v(xawake.q3) at=1040n
meas tran bl_asleep_0 find v(xasleep.xff0.bl) at=1040n
meas tran bl_asleep_1 find v(xasleep.xff1.bl) at=1040n
meas tran bl_asleep_2 find v(xasleep.xff2.bl) at=1040n
meas tran bl_asleep_3 find v(xasleep.xff3.bl) at=1040n

* charges from TVDD from 1 ns before SAVE to 10 ns after RESTORE, less the steady part of the sleep
* from 200 ns after SLEEP rises, and the charge that a driver on the supply gives each control pin
* while it rises and stays high; each times the supply is an energy
meas tran q_save_phase integ i(vtvdd) from=9n to=215n
meas tran q_wake_phase integ i(vtvdd) from=1015n to=1037n
meas tran q_save integ i(vsave) from=10n to=12n
meas tran q_restore integ i(vrestore) from=1025n to=1027n
meas tran q_sleep integ i(vsleep) from=15n to=215n
meas tran i_awake avg i(vtvdd_awake) from=500n to=1000n
meas tran i_asleep avg i(vtvdd_asleep) from=500n to=1000n

let high = 0.9 * supply
let low = 0.1 * supply
let saved_ok = q_saved_0 lt low and q_saved_1 gt high
let saved_ok = saved_ok and bl_saved_0 lt low and bl_saved_1 gt high and bl_saved_2 lt low and bl_saved_3 gt high
let fell_ok = collapse gt 15e-9 and collapse lt 1015e-9 and wake lt 1025e-9
let restored_ok = q_end_0 lt low and q_end_1 gt high and q_end_2 lt low and q_end_3 gt high
let awake_ok = q_awake_0 lt low and q_awake_1 gt high and q_awake_2 lt low and q_awake_3 gt high
let asleep_ok = bl_asleep_0 lt low and bl_asleep_1 gt high and bl_asleep_2 lt low and bl_asleep_3 gt high

* source currents are negative out of the source
let e_tvdd_fj = -supply * (q_save_phase + q_wake_phase) * 1e15
let e_save_fj = -supply * q_save * 1e15
let e_restore_fj = -supply * q_restore * 1e15
let e_sleep_fj = -supply * q_sleep * 1e15
let cycle_energy_fj = e_tvdd_fj + e_save_fj + e_restore_fj + e_sleep_fj
let awake_leakage_na = -i_awake * 1e9
let sleep_current_na = -i_asleep * 1e9
let saving_na = awake_leakage_na - sleep_current_na

if saved_ok and fell_ok and restored_ok and awake_ok and asleep_ok
echo "cycle_energy_fj = $&cycle_energy_fj"
echo "e_tvdd_fj = $&e_tvdd_fj"
echo "e_save_fj = $&e_save_fj"
echo "e_restore_fj = $&e_restore_fj"
echo "e_sleep_fj = $&e_sleep_fj"
echo "sleep_current_na = $&sleep_current_na"
echo "awake_leakage_na = $&awake_leakage_na"
if saving_na gt 0
* fJ over V times nA is us
let breakeven_us = cycle_energy_fj / (supply * saving_na)
echo "breakeven_us = $&breakeven_us"
else
echo "no break-even: the sleep current is not below the awake leakage"
end
else
echo "cycle broken: saved $&saved_ok, collapse and wake $&fell_ok, restored $&restored_ok, awake $&awake_ok, asleep $&asleep_ok"
end
.endc
.end
