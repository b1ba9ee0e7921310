* Well and substrate tie
.subckt damask_tap_1 VDD VSS
.ends
