* C2MOS latch on split clocks, drive 1
.subckt damask_c2latch_1 D CKN CKNB CKP CKPB Q VDD VSS
* internal inverter on the storage node, which feeds the feedback
XMN0 F S VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMP0 F S VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
* input clocked inverter, open while CLK = 1; clocked devices on the rails
XMN1 A CKN VSS VSS sg13_hv_nmos w=1.15u l=0.45u ng=1 m=1
XMN2 S D A VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMP1 B CKPB VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
XMP2 S D B VDD sg13_hv_pmos w=1.45u l=0.40u ng=1 m=1
* feedback clocked inverter, holds while CLK = 0; clocked devices on the rails
XMN3 S F C VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMN4 C CKNB VSS VSS sg13_hv_nmos w=1.15u l=0.45u ng=1 m=1
XMP3 S F E VDD sg13_hv_pmos w=1.45u l=0.40u ng=1 m=1
XMP4 E CKP VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
* output inverter
XMN5 Q S VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMP5 Q S VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
.ends
