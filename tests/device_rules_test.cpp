#include <filesystem>
#include <fstream>

#include <nlohmann/json.hpp>

#include "cell/device_rules.h"
#include "support.h"

using namespace ovs;

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string folder = check::cases_folder(argc, argv) + "/device_rules";
        const auto rules = Rules::load(check::pdk_root(), check::kit);
        const Coord grid = rules.grid();

        auto cell = [&](const std::string &name) { return read_cell(folder + "/" + name + ".toml"); };
        auto device = [](const CellSpec &spec, const std::string &name) {
            for (auto &item : spec.items)
                if (item.name == name) return item;
            throw std::runtime_error(spec.name + " has no device " + name);
        };
        auto accepted = [&](const std::string &what, const CellSpec &spec) {
            try {
                check_device_sizes(rules, spec);
                CHECK(true, what << " is accepted");
            } catch (const std::exception &error) {
                CHECK(false, what << " must be accepted, but fails with: " << error.what());
            }
        };

        // NMOS GATE LENGTH
        // Each case sits one grid step from the rule of the kit in use, which is checked first.
        auto nmos_under = cell("nmos_under_gat_a3");
        CHECK(device(nmos_under, "XMN").length == rules.nm("Gat_a3") - grid,
              "nmos_under_gat_a3 has XMN one grid step under Gat_a3");
        EXPECT_ERROR(NetlistError, "an nMOS gate one grid step under Gat.a3", "under Gat.a3",
                     check_device_sizes(rules, nmos_under));
        EXPECT_ERROR(NetlistError, "an nMOS gate one grid step under Gat.a3", "XMN gate length",
                     check_device_sizes(rules, nmos_under));
        auto nmos_at = cell("nmos_at_gat_a3");
        CHECK(device(nmos_at, "XMN").length == rules.nm("Gat_a3"), "nmos_at_gat_a3 has XMN at Gat_a3");
        accepted("an nMOS gate exactly at Gat.a3", nmos_at);

        // PMOS GATE LENGTH
        auto pmos_under = cell("pmos_under_gat_a4");
        CHECK(device(pmos_under, "XMP").length == rules.nm("Gat_a4") - grid,
              "pmos_under_gat_a4 has XMP one grid step under Gat_a4");
        EXPECT_ERROR(NetlistError, "a pMOS gate one grid step under Gat.a4", "under Gat.a4",
                     check_device_sizes(rules, pmos_under));
        EXPECT_ERROR(NetlistError, "a pMOS gate one grid step under Gat.a4", "XMP gate length",
                     check_device_sizes(rules, pmos_under));
        auto pmos_at = cell("pmos_at_gat_a4");
        CHECK(device(pmos_at, "XMP").length == rules.nm("Gat_a4"), "pmos_at_gat_a4 has XMP at Gat_a4");
        accepted("a pMOS gate exactly at Gat.a4", pmos_at);

        auto island_under = cell("island_under_gat_a4");
        CHECK(device(island_under, "XMP").band == BandKind::island, "island_under_gat_a4 has XMP in a VDDL island");
        EXPECT_ERROR(NetlistError, "an island pMOS gate one grid step under Gat.a4", "XMP gate length",
                     check_device_sizes(rules, island_under));

        // THIN GATE LENGTH
        auto thin_under = cell("thin_under_gat_a");
        CHECK(device(thin_under, "XMN").length == rules.nm("Gat_a") - grid &&
                  device(thin_under, "XMP").length == rules.nm("Gat_a") - grid,
              "thin_under_gat_a has both thin gates one grid step under Gat_a");
        EXPECT_ERROR(NetlistError, "a thin gate one grid step under Gat.a", "under Gat.a (",
                     check_device_sizes(rules, thin_under));
        auto thin_at = cell("thin_at_gat_a");
        CHECK(device(thin_at, "XMN").thin && device(thin_at, "XMN").length == rules.nm("Gat_a"),
              "thin_at_gat_a has a thin XMN exactly at Gat_a");
        accepted("thin gates exactly at Gat.a, far under Gat.a3 and Gat.a4", thin_at);

        // A pMOS gate that Gat.a3 would refuse shows that the rule follows the device type.
        auto between = cell("pmos_between_rules");
        Coord between_length = device(between, "XMP").length;
        CHECK(between_length >= rules.nm("Gat_a4") && between_length < rules.nm("Gat_a3"),
              "pmos_between_rules has XMP at " << between_length << " nm, between Gat_a4 and Gat_a3");
        accepted("a pMOS gate between Gat.a4 and Gat.a3", between);

        // FINGER WIDTH
        auto narrow = cell("width_under_act_a");
        CHECK(device(narrow, "XMN").finger_width == rules.nm("Act_a") - grid,
              "width_under_act_a has XMN one grid step under Act_a");
        EXPECT_ERROR(NetlistError, "an Activ one grid step under Act.a", "under Act.a",
                     check_device_sizes(rules, narrow));
        EXPECT_ERROR(NetlistError, "an Activ one grid step under Act.a", "XMN finger width",
                     check_device_sizes(rules, narrow));
        auto exact = cell("width_at_act_a");
        CHECK(device(exact, "XMN").finger_width == rules.nm("Act_a"), "width_at_act_a has XMN at Act_a");
        accepted("an Activ exactly at Act.a", exact);

        auto split = cell("fingers_under_act_a");
        const Item fingered = device(split, "XMN");
        CHECK(fingered.fingers == 2 && fingered.finger_width * fingered.fingers >= rules.nm("Act_a") &&
                  fingered.finger_width < rules.nm("Act_a"),
              "fingers_under_act_a has XMN over Act_a in total and under it per finger");
        EXPECT_ERROR(NetlistError, "two fingers that split a wide enough device under Act.a", "under Act.a",
                     check_device_sizes(rules, split));

        // GARBLED CELL
        CellSpec misplaced = nmos_at;
        for (auto &item : misplaced.items)
            if (item.name == "XMN") item.band = BandKind::pmos;
        EXPECT_ERROR(NetlistError, "an nMOS in the pMOS band", "XMN", check_device_sizes(rules, misplaced));

        // MISSING RULE
        // The kit's table less Gat_a3, written into the run folder.
        std::ifstream kit_table(deck_table_path(check::pdk_root(), check::kit));
        auto table = nlohmann::json::parse(kit_table);
        table["drc_rules"].erase("Gat_a3");
        const std::string trimmed_path = check::run_folder(argc, argv) + "/no_gat_a3.json";
        std::ofstream(trimmed_path) << table.dump();
        auto trimmed = Rules::load_file(trimmed_path);
        CHECK(!trimmed.has("Gat_a3") && trimmed.has("Gat_a4") && trimmed.has("Act_a"),
              "the trimmed table lacks Gat_a3 and keeps Gat_a4 and Act_a");
        EXPECT_ERROR(RuleError, "a rule table without Gat_a3", "Gat_a3", check_device_sizes(trimmed, nmos_at));
    });
}
