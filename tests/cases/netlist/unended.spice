* a subcircuit whose .ends is missing
.subckt unended A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u
