* three hv inverters in a chain, A to n1 to n2 to Y
.subckt inverter_chain A Y VDDH VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 n1 A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN2 n2 n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN3 Y n2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP3 Y n2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
