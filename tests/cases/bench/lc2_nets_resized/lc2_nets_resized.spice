* lc2_nets_resized: lc2_nets with the keepers widened from 0.5 to 1.2 um (2.4 times), the delay chains narrowed from 1.0 to 0.5 um (half), the pull-downs widened from 2.0 to 3.0 um (1.5 times), the thin input nMOS narrowed from 1.0 to 0.5 um and the output pMOS widened from 1.0 to 2.0 um, for the generator benchmark
.subckt lc2_nets_resized A Y VKEEP VDDL VDDH VSS
XMNI AN A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPI AN A VDDL VDDL sg13_lv_pmos w=0.6u l=0.13u ng=2

* PULL-DOWNS
XMN1 n1 A VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1
XMN2 n2 AN VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=1

* KEEPERS
XMK1 k1 VKEEP VDDH VDDH sg13_hv_pmos w=1.2u l=0.45u ng=1
XME1 n1 n2 k1 VDDH sg13_hv_pmos w=1.2u l=0.45u ng=1
XMK2 k2 VKEEP VDDH VDDH sg13_hv_pmos w=1.2u l=0.45u ng=1
XME2 n2 n1 k2 VDDH sg13_hv_pmos w=1.2u l=0.45u ng=1

* PULSED PULL-UPS AND PULL-DOWNS
* Three inverters invert, so each arm is gated by the delay chain of the
* opposite node, which settles to the level of the node itself. The n1 pull-down
* is armed while n1 is high and the n1 pull-up while n1 is low, and each is
* disarmed once D2 has followed n2.
XMU1 u1 n2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMA1 n1 D2 u1 VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMU2 u2 n1 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMA2 n2 D1 u2 VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMD1 n1 n2 p1 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMB1 p1 D2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMD2 n2 n1 p2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMB2 p2 D1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1

* DELAY CHAINS
XMN11 d11 n1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP11 d11 n1 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMN12 d12 d11 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP12 d12 d11 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMN13 D1 d12 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP13 D1 d12 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMN21 d21 n2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP21 d21 n2 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMN22 d22 d21 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP22 d22 d21 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1
XMN23 D2 d22 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
XMP23 D2 d22 VDDH VDDH sg13_hv_pmos w=0.5u l=0.45u ng=1

* OUTPUT INVERTER
XMNO Y n1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMPO Y n1 VDDH VDDH sg13_hv_pmos w=2.0u l=0.45u ng=1
.ends
