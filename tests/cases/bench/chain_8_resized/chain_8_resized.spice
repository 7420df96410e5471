* chain_8_resized: eight hv inverters in a chain, A to Y, as chain_8 with every pMOS widened from 1.0 to 2.0 um (2.0 times) and every nMOS kept at 1.0 um, for the generator benchmark
.subckt chain_8_resized A Y VDDH VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 n1 A VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN2 n2 n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP2 n2 n1 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN3 n3 n2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP3 n3 n2 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN4 n4 n3 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP4 n4 n3 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN5 n5 n4 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP5 n5 n4 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN6 n6 n5 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP6 n6 n5 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN7 n7 n6 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP7 n7 n6 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN8 Y n7 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP8 Y n7 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
