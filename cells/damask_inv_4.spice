* Inverter, drive 4
.subckt damask_inv_4 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=3.20u l=0.45u ng=4 m=1
XMP Y A VDD VDD sg13_hv_pmos w=6.40u l=0.40u ng=4 m=1
.ends
