* Master-slave C2MOS flip-flop on split clocks, drive 1
.subckt damask_c2dff_1 D CKN CKNB CKP CKPB Q VDD VSS
* master internal inverter on the storage node M, which feeds the master's
* feedback and the slave's input
XMN0 MF M VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMP0 MF M VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
* master input clocked inverter, open while CLK = 0; clocked devices on the rails
XMN1 A CKNB VSS VSS sg13_hv_nmos w=0.98u l=0.45u ng=1 m=1
XMN2 M D A VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMP1 B CKP VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
XMP2 M D B VDD sg13_hv_pmos w=1.45u l=0.40u ng=1 m=1
* master feedback clocked inverter, holds while CLK = 1
XMN3 M MF C VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMN4 C CKN VSS VSS sg13_hv_nmos w=1.05u l=0.45u ng=1 m=1
XMP3 M MF E VDD sg13_hv_pmos w=1.45u l=0.40u ng=1 m=1
XMP4 E CKPB VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
* slave input clocked inverter, open while CLK = 1
XMN5 G CKN VSS VSS sg13_hv_nmos w=1.05u l=0.45u ng=1 m=1
XMN6 S MF G VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMP5 H CKPB VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
XMP6 S MF H VDD sg13_hv_pmos w=1.45u l=0.40u ng=1 m=1
* slave feedback clocked inverter, holds while CLK = 0
XMN7 S SF J VSS sg13_hv_nmos w=1.30u l=0.45u ng=1 m=1
XMN8 J CKNB VSS VSS sg13_hv_nmos w=0.98u l=0.45u ng=1 m=1
XMP7 S SF K VDD sg13_hv_pmos w=1.45u l=0.40u ng=1 m=1
XMP8 K CKP VDD VDD sg13_hv_pmos w=1.70u l=0.45u ng=1 m=1
* slave internal inverter on the storage node S, which feeds the slave's feedback
XMN9 SF S VSS VSS sg13_hv_nmos w=0.60u l=0.45u ng=1 m=1
XMP9 SF S VDD VDD sg13_hv_pmos w=0.80u l=0.40u ng=1 m=1
* output inverter
XMN10 Q S VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMP10 Q S VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
.ends
