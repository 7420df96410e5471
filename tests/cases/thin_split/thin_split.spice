* thin inverter on VDDL and one hv pull-down, whose island the placer once split round the thin nMOS
.subckt thin_split A N1 AN VDDL VDDH VSS
XMPI AN A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1 N1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
