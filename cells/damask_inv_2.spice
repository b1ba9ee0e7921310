* Inverter, drive 2
.subckt damask_inv_2 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.60u l=0.45u ng=2 m=1
XMP Y A VDD VDD sg13_hv_pmos w=3.20u l=0.40u ng=2 m=1
.ends
