* hv inverter whose gates are longer than the contact columns of a 0.45 um gate leave room for
.subckt long_gate A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.6u l=1.0u ng=2
XMP Y A VDDH VDDH sg13_hv_pmos w=0.3u l=4.0u ng=1
.ends
