* Tie-high
.subckt damask_tiehi HI VDD VSS
* diode-connected NMOS holds the gate net low
XMN LOW LOW VSS VSS sg13_hv_nmos w=0.80u l=0.45u ng=1 m=1
XMP HI LOW VDD VDD sg13_hv_pmos w=1.60u l=0.40u ng=1 m=1
.ends
