* zarth_tap: row-end NWell and substrate ties, no device
.subckt zarth_tap VDD VSS
.ends zarth_tap
