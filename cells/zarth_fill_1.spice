* zarth_fill_1: one-site filler with its own ties, no device
.subckt zarth_fill_1 VDD VSS
.ends zarth_fill_1
