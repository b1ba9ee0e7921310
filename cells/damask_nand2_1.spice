* Two-input NAND, drive 1
.subckt damask_nand2_1 A B Y VDD VSS
XMNA Y A NINT VSS sg13_hv_nmos w=1.20u l=0.45u ng=1 m=1
XMNB NINT B VSS VSS sg13_hv_nmos w=1.20u l=0.45u ng=1 m=1
XMPA Y A VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
XMPB Y B VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
.ends
