* two hv nMOS that may share VSS and a narrower one that may share with neither
.subckt bound_three A B C Y Z VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y B VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN3 Z C VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends
