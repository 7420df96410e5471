* hv inverter whose nMOS Activ is one grid step under Act.a
.subckt width_under_act_a A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.145u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
