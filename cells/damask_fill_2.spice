* Row fill, 2 sites
.subckt damask_fill_2 VDD VSS
.ends
