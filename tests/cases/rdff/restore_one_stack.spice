* the NMOS half of RESTORE alone, and a BLB-gated device whose net towards A also drives a gate,
* so that only one device is found in a stack from A
.subckt zarth_rdff_1 D CLK SAVE RESTORE Q TVDD TVSS VDD VSS
X0 a RESTORE r2 TVSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X1 r2 blb TVSS TVSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X2 a restoreb p1 TVDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X3 TVDD blb p1 TVDD sg13_lv_pmos w=0.22u l=0.13u pre_layout=0
X4 q p1 VSS TVSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
X5 bl blb TVSS TVSS sg13_lv_nmos w=0.3u l=0.13u pre_layout=0
.ends zarth_rdff_1
