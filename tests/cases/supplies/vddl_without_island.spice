* hv pull-down with a VDDL port but no VDDL island
.subckt vddl_without_island A Y VDDL VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
