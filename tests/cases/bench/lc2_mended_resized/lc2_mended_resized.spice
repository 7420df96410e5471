* lc2_mended_resized: lc2_mended with the pull-downs widened from 2.0 to 3.0 um (1.5 times), the keepers narrowed from 1.2 to 0.8 um (1.5 times narrower), the pulsed pull-ups and pull-downs widened from 1.0 to 1.5 um (1.5 times), and the restore paths and delay chains widened 1.67 times (0.3 to 0.5 um, and 0.6 to 1.0 um for XMQ1 and XMQ2), for the generator benchmark
.subckt lc2_mended_resized A Y VKEEP VDDL VDDH VSS
* INPUT INVERTER
* XMPI keeps the 0.6 um of ovs_lc2_1 in two fingers, because the island band
* holds no finger wider than 0.30 um.
XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPI AN A VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=2

* PULL-DOWNS
XMN1 n1 A VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1
XMN2 n2 AN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1

* KEEPERS
XMK1 k1 VKEEP VDDH VDDH sg13_hv_pmos w=0.8u l=0.45u ng=1
XME1 n1 n2 k1 VDDH sg13_hv_pmos w=0.8u l=0.45u ng=1
XMK2 k2 VKEEP VDDH VDDH sg13_hv_pmos w=0.8u l=0.45u ng=1
XME2 n2 n1 k2 VDDH sg13_hv_pmos w=0.8u l=0.45u ng=1

* PULSED PULL-UPS
* The n1 pull-up is armed while D1 is low, after n1 has been low for a chain delay.
XMU1 u1 n2 VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
XMA1 n1 D1 u1 VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
XMU2 u2 n1 VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1
XMA2 n2 D2 u2 VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1

* PULSED PULL-DOWNS
XMD1 n1 n2 p1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMB1 p1 D1 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMD2 n2 n1 p2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1
XMB2 p2 D2 VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1

* RESTORE PATHS
* A node stranded in mid-rail leaves the opposite pull-up fighting the opposite
* pull-down. A twin of that pull-up's arm senses the fight, and a mirror switched
* by the same input copies it into a pull-up on the stranded node. Its own
* pull-down is off then, and A falls before AN rises.
XMT1 r1 D1 u1 VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMR1 r1 r1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMM1 m1 r1 s1 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS1 s1 A VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMW1 m1 m1 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMQ1 n2 m1 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMT2 r2 D2 u2 VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMR2 r2 r2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMM2 m2 r2 s2 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMS2 s2 AN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMW2 m2 m2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMQ2 n1 m2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1

* DELAY CHAINS
* D2 follows n2 through its own chain, not the inverse of D1, so that a state
* with n1 and n2 both low arms the n2 pull-up and settles.
XMN11 c11 n1 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP11 c11 n1 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN12 c12 c11 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP12 c12 c11 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN13 c13 c12 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP13 c13 c12 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN14 D1 c13 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP14 D1 c13 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN21 c21 n2 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP21 c21 n2 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN22 c22 c21 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP22 c22 c21 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN23 c23 c22 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP23 c23 c22 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1
XMN24 D2 c23 VSS VSS sg13_hv_nmos w=0.5u l=1.0u ng=1
XMP24 D2 c23 VDDH VDDH sg13_hv_pmos w=0.5u l=1.0u ng=1

* OUTPUT INVERTER
XMNO Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPO Y n1 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
