* two hv nMOS on common nets but of unequal width, so they cannot share an Activ column
.subckt unshared_pair A B Y VSS
XMN1 Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMN2 Y B VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends
