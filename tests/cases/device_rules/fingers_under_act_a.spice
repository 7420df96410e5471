* hv inverter whose nMOS width meets Act.a but its two fingers do not
.subckt fingers_under_act_a A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.29u l=0.45u ng=2
XMP Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
