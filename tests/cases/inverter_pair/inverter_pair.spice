* two hv inverters sized like ovs_inv_1, A to n1 to Y
.subckt inverter_pair A Y VDDH VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 n1 A VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN2 Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP2 Y n1 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
