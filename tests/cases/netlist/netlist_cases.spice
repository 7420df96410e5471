* Subcircuits for the netlist reader, one case each
.subckt good_inverter A Y VDDH VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
XMP Y A VDDH VDDH sg13_hv_pmos
+ w=2.0u l=0.45u ng=2
.ends

.subckt unit_multiplier A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u m=1
.ends

.subckt missing_node A Y VSS
XMN Y A VSS sg13_hv_nmos w=1.0u l=0.45u
.ends

.subckt garbled_width A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0.0u l=0.45u
.ends

.subckt missing_width A Y VSS
XMN Y A VSS VSS sg13_hv_nmos l=0.45u
.ends

.subckt double_multiplier A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u m=2
.ends

.subckt upper_case_multiplier A Y VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.0u l=0.45u M=4
.ends
