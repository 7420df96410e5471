* ovs_tap NWell tie to VDDH and substrate tie to VSS
.subckt ovs_tap VDDH VSS
.ends
