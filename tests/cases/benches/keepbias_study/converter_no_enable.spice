.subckt ovs_lc2_1 A Y VKEEP VDDL VDDH VSS
XMK1 k1 VKEEP VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends
