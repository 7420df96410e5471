* thin inverter whose description names a supply the row does not have
.subckt unknown_supply A Y VDDL VDDH VSS VDDX
XMP Y A VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
