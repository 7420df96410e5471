* dcvs_resized: dcvs with the pull-downs widened from 2.0 to 3.0 um (1.5 times), the cross-coupled pMOS narrowed from 1.0 to 0.5 um (half) and both inverter pMOS widened from 1.0 to 2.0 um (2.0 times), for the generator benchmark
.subckt dcvs_resized A Y VDDH VSS
XMNI AN A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPI AN A VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1

* PULL-DOWNS AND CROSS-COUPLED PAIR
XMN1 n1 A VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1
XMN2 n2 AN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1
XMP1 n1 n2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1

* OUTPUT INVERTER
XMNO Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPO Y n1 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
