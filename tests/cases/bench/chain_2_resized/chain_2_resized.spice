* chain_2_resized: two hv inverters in a chain, A to Y, as chain_2 with every pMOS widened from 1.0 to 2.0 um (2.0 times) and every nMOS kept at 1.0 um, for the generator benchmark
.subckt chain_2_resized A Y VDDH VSS
XMN1 n1 A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP1 n1 A VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
XMN2 Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP2 Y n1 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
