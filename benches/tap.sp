* ovs_tap supply current between VDDH and VSS
.param vddh = {vdd}
VDDH vddh 0 {vddh}
XTAP vddh 0 ovs_tap
.op
.control
run
let supply_current = abs(i(VDDH))
echo "supply_current = $&supply_current"
.endc
.end
