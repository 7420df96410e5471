* thin inverter on VDDL whose description leaves VDDL out of its supplies
.subckt unlisted_vddl A Y VDDL VDDH VSS
XMP Y A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
