* the pair of stack_pair, but u1 also drives a gate, so the two are not stacked
.subckt stack_gate N1 N2 D Y VDDH VSS
XMU u1 N2 VDDH VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMA N1 D u1 VDDH sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN Y u1 VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
.ends
