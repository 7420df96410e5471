* hv pMOS of 0.30 um on VDDL, for the VDDL island of the row template
.subckt island_pmos A Y VDDL VDDH VSS
XMP Y A VDDL VDDL sg13_hv_pmos w=0.3u l=0.45u ng=1
XMN Y A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
.ends
