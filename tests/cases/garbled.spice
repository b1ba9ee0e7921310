* Deliberately garbled schematic for the reader's tests
.subckt damask_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.8q l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=1.60u l=0.40u
.ends
