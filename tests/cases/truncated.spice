* Deliberately truncated schematic for the reader's tests
.subckt damask_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.80u l=0.45u
