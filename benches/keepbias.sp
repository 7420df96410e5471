* ovs_keepbias bias voltage, chain current and mirrored keeper current
VDDH vddh 0 {vdd}
XKB vkeep vddh 0 ovs_keepbias

* KEEPER OF OVS_LC2_1
* The keeper and its enable, as sized in ovs_lc2_1, feed a node held at half of VDDH.
VN n 0 {vdd/2}
XMK k vkeep vddh vddh sg13_hv_pmos w=1.2u l=0.45u ng=1
XME n 0 k vddh sg13_hv_pmos w=1.2u l=0.45u ng=1

.control
op
let vkeep_drop = v(vddh) - v(vkeep)
let keeper_current = i(VN)
let chain_current = -i(VDDH) - keeper_current
echo "vkeep_drop = $&vkeep_drop"
echo "keeper_current = $&keeper_current"
echo "chain_current = $&chain_current"
alter VDDH dc=3.0
alter VN dc=1.5
op
let keeper_current_3v0 = i(VN)
echo "keeper_current_3v0 = $&keeper_current_3v0"
alter VDDH dc=3.6
alter VN dc=1.8
op
let keeper_current_3v6 = i(VN)
echo "keeper_current_3v6 = $&keeper_current_3v6"
.endc
.end
