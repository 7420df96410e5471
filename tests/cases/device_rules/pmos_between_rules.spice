* hv inverter whose pMOS gate meets Gat.a4 but not Gat.a3
.subckt pmos_between_rules A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos w=1.0u l=0.42u ng=1
.ends
