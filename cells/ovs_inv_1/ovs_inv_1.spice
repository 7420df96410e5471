* ovs_inv_1 thick-oxide inverter, drive 1
.subckt ovs_inv_1 A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
