* thin NAND on VDDL, with narrow hv pull-downs that may stand above the hole
.subckt thin_nand A B Y N1 N2 VDDL VDDH VSS
XMPA Y A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMPB Y B VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMNA Y A X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB X B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMN1 N1 Y VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN2 N2 A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends
