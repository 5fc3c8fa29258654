* zarth_rdff_1: falling-edge D flip-flop with a balloon latch on TVDD and TVSS
* the core on the gated rails with its PMOS bodies on VDD; the SAVE and RESTORE paths, their complement
* inverters and the balloon on TVDD and TVSS; every NMOS body on TVSS
.subckt zarth_rdff_1 D CLK SAVE RESTORE Q TVDD TVSS VDD VSS
* local clock
xckn CLKB CLK VSS TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xckp CLKB CLK VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* t1, d into a while clk is high
xt1n A CLK D TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xt1p A CLKB D VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* master inverter a to x
xmn X A VSS TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xmp X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* t2, x into b while clk is low
xt2n B CLKB X TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xt2p B CLK X VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* unloaded inverter b to r
xrn R B VSS TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xrp R B VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* feedback switch, r into a while clk is low, cut while restore is high
xfn A CLKB F1 TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xfnc F1 RESTOREB R TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xfp A CLK F2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
xfpc F2 RESTORE R VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
* output inverter b to q
xqn Q B VSS TVSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xqp Q B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* save and restore complements
xsbn SAVEB SAVE TVSS TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xsbp SAVEB SAVE TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xrbn RESTOREB RESTORE TVSS TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xrbp RESTOREB RESTORE TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
* save, clocked inverter from r into blb, its enables next to the output
xsn1 BLB SAVE S2 TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xsn2 S2 R TVSS TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xsp1 BLB SAVEB S1 TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xsp2 S1 R TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
* restore, clocked inverter from blb into a, its enables next to the output; the pmos half is two stacks
* in parallel so that a 1 reaches the loop within the least RESTORE width at ss
xan1 A RESTORE R2 TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xan2 R2 BLB TVSS TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xap1a A RESTOREB R1A TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xap2a R1A BLB TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xap1b A RESTOREB R1B TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xap2b R1B BLB TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
* balloon: bl from blb, two fingers, and blb from bl through a keeper whose nmos half is cut while save is high
xbn1 BL BLB TVSS TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xbn2 BL BLB TVSS TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xbp1 BL BLB TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xbp2 BL BLB TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
xkn1 BLB SAVEB K2 TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xkn2 K2 BL TVSS TVSS sg13_lv_nmos w=0.30u l=0.13u ng=1
xkp BLB BL TVDD TVDD sg13_lv_pmos w=0.22u l=0.13u ng=1
.ends zarth_rdff_1
