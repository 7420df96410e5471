* hv inverter whose nMOS gate is one grid step under Gat.a3
.subckt nmos_under_gat_a3 A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.445u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
