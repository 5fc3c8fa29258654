* zarth_mixed_inv: mixed test cell, never released; an inverter in the core section on VDD and VSS,
* and an inverter in a short island on TVDD and TVSS; core PMOS body on VDD, island PMOS body on TVDD,
* every NMOS body on TVSS
.subckt zarth_mixed_inv A Y B Z TVDD TVSS VDD VSS
xcn Y A VSS TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xcp Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xin Z B TVSS TVSS sg13_lv_nmos w=0.44u l=0.13u ng=1
xip Z B TVDD TVDD sg13_lv_pmos w=0.23u l=0.13u ng=1
.ends zarth_mixed_inv
