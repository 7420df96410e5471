* dcvs: DCVS level-converter shape built from hv devices only, Y follows A, for the generator benchmark
.subckt dcvs A Y VDDH VSS
XMNI AN A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPI AN A VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1

* PULL-DOWNS AND CROSS-COUPLED PAIR
XMN1 n1 A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMN2 n2 AN VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1
XMP1 n1 n2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1

* OUTPUT INVERTER
XMNO Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPO Y n1 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
