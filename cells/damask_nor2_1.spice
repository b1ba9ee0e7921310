* Two-input NOR, drive 1
.subckt damask_nor2_1 A B Y VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMNB Y B VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
* series PMOS each as wide as the PMOS row holds
XMPA PINT A VDD VDD sg13_hv_pmos w=1.72u l=0.40u ng=1 m=1
XMPB Y B PINT VDD sg13_hv_pmos w=1.72u l=0.40u ng=1 m=1
.ends
