#include "cell/cell.h"
#include "support.h"

using namespace ovs;

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string folder = check::cases_folder(argc, argv) + "/supplies";
        auto read = [&](const std::string &name) { return read_cell(folder + "/" + name + ".toml"); };

        // WRONG NAMES
        EXPECT_ERROR(NetlistError, "a supply that is none of the row's", "supply VDDX is none of the row's supplies",
                     read("unknown_supply"));
        EXPECT_ERROR(NetlistError, "a listed supply that the schematic lacks", "supply VDDL is not a port",
                     read("supply_not_port"));
        EXPECT_ERROR(NetlistError, "a VDDL port left out of the supplies", "port VDDL is missing from supplies",
                     read("unlisted_vddl"));

        // ISLAND AND PIN TOGETHER
        EXPECT_ERROR(NetlistError, "a VDDL supply with no island for its pin", "and the cell has none",
                     read("vddl_without_island"));
        EXPECT_ERROR(NetlistError, "a thin pMOS on VDDH", "XMP is a thin pMOS", read("thin_pmos_on_vddh"));

        // DEFAULT
        // With no supplies given, the rails that are ports are the supplies.
        auto plain = read_cell(check::cases_folder(argc, argv) + "/unshared_pair/unshared_pair.toml");
        CHECK(plain.supplies == std::vector<std::string>{"VSS"}, "a cell with only VSS of the rails has VSS as its supply");
        auto thin = read_cell(check::cases_folder(argc, argv) + "/thin_input/thin_input.toml");
        CHECK((thin.supplies == std::vector<std::string>{"VDDH", "VSS", "VDDL"}), "thin_input lists VDDH, VSS and VDDL");
    });
}
