* ovs_tie thick-oxide tie-high and tie-low outputs
.subckt ovs_tie HI LO VDDH VSS
* tie-high: diode-connected nMOS holds the pMOS gate low
XMND GL GL VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPH HI GL VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u ng=1
* tie-low: diode-connected pMOS holds the nMOS gate high
XMPD GH GH VDDH VDDH sg13_hv_pmos w=0.6u l=0.45u ng=1
XMNL LO GH VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
.ends
