* hv inverter whose VDDL island pMOS gate is one grid step under Gat.a4
.subckt island_under_gat_a4 A Y VDDL VDDH VSS
XMP Y A VDDL VDDL sg13_hv_pmos w=0.3u l=0.395u ng=1
XMN Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
