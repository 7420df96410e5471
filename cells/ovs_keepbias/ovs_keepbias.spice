* ovs_keepbias keeper bias for LC2 converters, shared over VKEEP
.subckt ovs_keepbias VKEEP VDDH VSS
* top of the chain: the diode that every keeper mirrors
XMD VKEEP VKEEP VDDH VDDH sg13_hv_pmos w=0.3u l=4.0u ng=1
* The bottom device is held off, so the chain carries the off current of an
* hv nMOS and the keepers follow the pull-down leakage over process and
* temperature, with only drain-induced barrier lowering from VDDH.
XML VKEEP VSS VSS VSS sg13_hv_nmos w=20u l=0.45u ng=8
* VKEEP decoupled to VDDH, in fingers of 2.0 um because the pMOS band of the row
* holds no finger of 2.5 um
XMC VDDH VKEEP VDDH VDDH sg13_hv_pmos w=10u l=3.0u ng=5
.ends
