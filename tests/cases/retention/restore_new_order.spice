* the RESTORE stacks with their enable devices next to A and the BLB-gated devices next to the rails,
* the PMOS half two stacks in parallel, and a feedback switch of two devices in series from A
.subckt zarth_rdff_1 D CLK SAVE RESTORE Q TVDD TVSS VDD VSS
X0 a RESTORE r2 TVSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X1 r2 blb TVSS TVSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X2 net_10 restoreb a TVDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X3 TVDD blb net_10 TVDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X4 a restoreb net_12 TVDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X5 net_12 blb TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X6 f1 clkb a TVSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X7 r restoreb f1 TVSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
X8 bl blb TVSS TVSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X9 TVDD blb bl TVDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X10 x a VSS TVSS sg13_lv_nmos w=0.74u l=0.13u pre_layout=0
Cw0 a r2 1e-17
Cw1 net_10 TVSS 2e-17
.ends zarth_rdff_1
