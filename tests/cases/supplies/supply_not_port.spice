* hv pull-down whose description lists VDDL, which the schematic lacks
.subckt supply_not_port A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
