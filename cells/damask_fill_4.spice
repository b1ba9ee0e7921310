* Row fill, 4 sites
.subckt damask_fill_4 VDD VSS
.ends
