* hv inverter whose pMOS gate is one grid step under Gat.a4
.subckt pmos_under_gat_a4 A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.395u ng=1
.ends
