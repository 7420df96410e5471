.subckt ovs_lc2_1 A Y VKEEP VDDL VDDH VSS
XMK1 k1 VKEEP VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMK1 k1 VKEEP VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XME1 n1 n2 k1 VDDH sg13_hv_pmos w=1.5u l=0.5u ng=1
.ends
