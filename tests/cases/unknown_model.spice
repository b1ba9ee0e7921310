* Schematic with a thin-oxide device, which the library refuses
.subckt damask_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.80u l=0.13u
XMP Y A VDD VDD sg13_hv_pmos w=1.60u l=0.40u
.ends
