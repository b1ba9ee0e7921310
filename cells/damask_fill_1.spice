* Row fill, 1 site
.subckt damask_fill_1 VDD VSS
.ends
