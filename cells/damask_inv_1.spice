* Inverter, drive 1
.subckt damask_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMP Y A VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
.ends
