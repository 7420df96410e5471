* hv inverter whose nMOS Activ is exactly Act.a
.subckt width_at_act_a A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.15u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
