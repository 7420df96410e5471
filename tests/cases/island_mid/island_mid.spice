* island_mid: an hv pMOS on VDDL with hv nMOS on both sides whose nets cross its island, for the placer's count of Metal2
.subckt island_mid A Y VDDL VDDH VSS
XMP Y A VDDL VDDL sg13_hv_pmos w=0.3u l=0.45u ng=1
XML1 n1 n2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR1 n2 n1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XML2 n3 n4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR2 n4 n3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XML3 n5 n5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMR3 n5 n5 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends
