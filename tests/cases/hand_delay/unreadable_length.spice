* zarth_inv_1 with a length on X0 that ngspice cannot read
.subckt zarth_inv_1 A Y VDD VSS
X0 Y A VDD VDD sg13_lv_pmos ad=0.6104p pd=3.33u as=0.6104p ps=3.33u w=1.12u l=length pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.4033p pd=2.57u as=0.4033p ps=2.57u w=0.74u l=0.13u pre_layout=0
Cw0 A VDD 1.5278e-16
Cw1 A VSS 3.6235e-16
Cw2 A Y 9.65e-17
Cw3 VDD VSS 1.2014e-16
Cw4 VDD Y 1.4094e-16
Cw5 VSS Y 3.8434e-16
.ends zarth_inv_1
