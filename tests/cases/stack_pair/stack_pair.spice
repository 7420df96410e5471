* pulsed pull-up in series with its arm device; u1 joins only their two diffusions
.subckt stack_pair N1 N2 D VDDH VSS
XMU u1 N2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMA N1 D u1 VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN N1 N2 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
