* Buffer, drive 1
.subckt damask_buf_1 A X VDD VSS
* input stage at half the output stage, which is its load
XMN0 N A VSS VSS sg13_hv_nmos w=0.40u l=0.45u ng=1 m=1
XMP0 N A VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
* output stage as damask_inv_1
XMN1 X N VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMP1 X N VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
.ends
