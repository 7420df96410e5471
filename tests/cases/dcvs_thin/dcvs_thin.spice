* dcvs_thin: DCVS level converter with its thin input inverter on VDDL, Y follows A
.subckt dcvs_thin A Y VDDL VDDH VSS
XMPI AN A VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=2
XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* PULL-DOWNS AND CROSS-COUPLED PAIR
XMN1 n1 A VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1
XMN2 n2 AN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1
XMP1 n1 n2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1

* OUTPUT INVERTER
XMNO Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPO Y n1 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
