* thin pMOS on VDDH, which the row has no place for
.subckt thin_pmos_on_vddh A Y VDDH VSS
XMP Y A VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
