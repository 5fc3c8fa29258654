zarth_rdff_1 capture against the load on Q, tt 1.20 V 25 C, schematic without parasitics

.lib cornerMOSlv.lib mos_tt
.temp 25
.param cload=0

.subckt inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u
.ends inv

.subckt tgate in out on onb vdd vss
xn in on out vss sg13_lv_nmos w=0.74u l=0.13u
xp in onb out vdd sg13_lv_pmos w=1.12u l=0.13u
.ends tgate

* planned cell, nmos feedback from q
.subckt rdff_nfb d clk q vdd vss
xclock clk clkb vdd vss inv
xt1 d a clk clkb vdd vss tgate
xmaster a x vdd vss inv
xt2 x b clkb clk vdd vss tgate
xslave b q vdd vss inv
xfeedback q clkb a vss sg13_lv_nmos w=0.30u l=0.13u
.ends rdff_nfb

* pmos feedback from q
.subckt rdff_pfb d clk q vdd vss
xclock clk clkb vdd vss inv
xt1 d a clk clkb vdd vss tgate
xmaster a x vdd vss inv
xt2 x b clkb clk vdd vss tgate
xslave b q vdd vss inv
xfeedback q clk a vdd sg13_lv_pmos w=0.30u l=0.13u
.ends rdff_pfb

* suggested fix, feedback from an unloaded inverter and q from its own
.subckt rdff_split d clk q vdd vss
xclock clk clkb vdd vss inv
xt1 d a clk clkb vdd vss tgate
xmaster a x vdd vss inv
xt2 x b clkb clk vdd vss tgate
xrestore b r vdd vss inv
xfeedback r clkb a vss sg13_lv_nmos w=0.30u l=0.13u
xout b q vdd vss inv
.ends rdff_split

vdd vdd 0 1.2

* old value clocked in at 3 ns, new value sampled 5 ns to 7 ns, captured on the fall at 7 ns
vclk clk 0 pwl(0 0 1n 0 1.05n 1.2 3n 1.2 3.05n 0 5n 0 5.05n 1.2 7n 1.2 7.05n 0)
vrise drise 0 pwl(0 0 4n 0 4.05n 1.2)
vfall dfall 0 pwl(0 1.2 4n 1.2 4.05n 0)

xnfb_rise drise clk q_nfb_rise vdd 0 rdff_nfb
xnfb_fall dfall clk q_nfb_fall vdd 0 rdff_nfb
xpfb_rise drise clk q_pfb_rise vdd 0 rdff_pfb
xpfb_fall dfall clk q_pfb_fall vdd 0 rdff_pfb
xsplit_rise drise clk q_split_rise vdd 0 rdff_split
xsplit_fall dfall clk q_split_fall vdd 0 rdff_split

cnfb_rise q_nfb_rise 0 {cload}
cnfb_fall q_nfb_fall 0 {cload}
cpfb_rise q_pfb_rise 0 {cload}
cpfb_fall q_pfb_fall 0 {cload}
csplit_rise q_split_rise 0 {cload}
csplit_fall q_split_fall 0 {cload}

* start every loop in its old state so that the operating point is not metastable
.ic v(xnfb_rise.a)=0 v(xnfb_rise.x)=1.2 v(xnfb_rise.b)=1.2 v(q_nfb_rise)=0
.ic v(xnfb_fall.a)=1.2 v(xnfb_fall.x)=0 v(xnfb_fall.b)=0 v(q_nfb_fall)=1.2
.ic v(xpfb_rise.a)=0 v(xpfb_rise.x)=1.2 v(xpfb_rise.b)=1.2 v(q_pfb_rise)=0
.ic v(xpfb_fall.a)=1.2 v(xpfb_fall.x)=0 v(xpfb_fall.b)=0 v(q_pfb_fall)=1.2
.ic v(xsplit_rise.a)=0 v(xsplit_rise.x)=1.2 v(xsplit_rise.b)=1.2 v(xsplit_rise.r)=0 v(q_split_rise)=0
.ic v(xsplit_fall.a)=1.2 v(xsplit_fall.x)=0 v(xsplit_fall.b)=0 v(xsplit_fall.r)=1.2 v(q_split_fall)=1.2

.control
foreach load 0 10f 30f 100f 300f
  alterparam cload = $load
  reset
  tran 1p 12.1n 0 5p

  foreach cell nfb pfb split
    foreach edge rise fall
      meas tran q_old find v(q_{$cell}_{$edge}) at=4.9n
      meas tran a_sampled find v(x{$cell}_{$edge}.a) at=6.95n
      meas tran q_new find v(q_{$cell}_{$edge}) at=12.05n
      meas tran a_new find v(x{$cell}_{$edge}.a) at=12.05n
      echo "{$cell}_{$edge}_c{$load}_q_old = $&q_old"
      echo "{$cell}_{$edge}_c{$load}_a_sampled = $&a_sampled"
      echo "{$cell}_{$edge}_c{$load}_q_new = $&q_new"
      echo "{$cell}_{$edge}_c{$load}_a_new = $&a_new"
    end
  end
end
.endc

.end
