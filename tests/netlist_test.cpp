#include "netlist/netlist.h"
#include "support.h"

using namespace ovs;

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string folder = check::cases_folder(argc, argv) + "/netlist";
        const std::string path = folder + "/netlist_cases.spice";

        // GOOD SUBCIRCUITS
        auto inverter = read_subcircuit(path, "good_inverter");
        CHECK(inverter.ports.size() == 4, "good_inverter has " << inverter.ports.size() << " ports");
        CHECK(inverter.devices.size() == 2, "good_inverter has " << inverter.devices.size() << " devices");
        if (inverter.devices.size() == 2) {
            auto &nmos = inverter.devices[0], &pmos = inverter.devices[1];
            CHECK(nmos.drain == "Y" && nmos.gate == "A" && nmos.source == "VSS" && nmos.bulk == "VSS" &&
                      nmos.model == "sg13_hv_nmos",
                  "XMN terminals and model are read in order");
            CHECK(nmos.width == 1000 && nmos.length == 450 && nmos.fingers == 1,
                  "XMN is " << nmos.width << " by " << nmos.length << " nm with " << nmos.fingers << " finger");
            CHECK(pmos.width == 2000 && pmos.fingers == 2,
                  "XMP on a continuation line is " << pmos.width << " nm wide with " << pmos.fingers << " fingers");
        }
        auto unit = read_subcircuit(path, "unit_multiplier");
        CHECK(unit.devices.size() == 1, "m=1 is accepted");

        // GARBLED SUBCIRCUITS
        EXPECT_ERROR(NetlistError, "a device line without its bulk node", "XMN", read_subcircuit(path, "missing_node"));
        EXPECT_ERROR(NetlistError, "w=1.0.0u", "1.0.0u", read_subcircuit(path, "garbled_width"));
        EXPECT_ERROR(NetlistError, "a device line without w", "XMN", read_subcircuit(path, "missing_width"));
        EXPECT_ERROR(NetlistError, "a .subckt without .ends", ".ends",
                     read_subcircuit(folder + "/unended.spice", "unended"));
        EXPECT_ERROR(NetlistError, "a subcircuit that the file does not hold", "no_such_cell",
                     read_subcircuit(path, "no_such_cell"));
        EXPECT_ERROR(NetlistError, "a schematic file that does not exist", "absent.spice",
                     read_subcircuit(folder + "/absent.spice", "good_inverter"));

        // MULTIPLIERS
        EXPECT_ERROR(NetlistError, "m=2", "m other than 1", read_subcircuit(path, "double_multiplier"));
        EXPECT_ERROR(NetlistError, "M=4", "m other than 1", read_subcircuit(path, "upper_case_multiplier"));
    });
}
