#include "support.h"

using namespace ovs;

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string cases = check::cases_folder(argc, argv);
        const std::string table = "sg13g2_tech_default.json";

        // KIT TABLE
        auto rules = Rules::load(check::pdk_root(), check::kit);
        CHECK(rules.grid() > 0, "kit grid is " << rules.grid() << " nm");
        Coord activ_space = rules.nm("Act_b");
        CHECK(activ_space > 0 && activ_space % rules.grid() == 0,
              "Act_b of the kit is " << activ_space << " nm, on the grid");

        // MISSING TABLE
        // The folder does not exist, so the kit's table path cannot be opened.
        EXPECT_ERROR(RuleError, "a PDK tree without a rule table", table,
                     Rules::load(cases + "/pdk_missing_table", check::kit));

        // MISSING RULE
        auto cut_down = Rules::load(cases + "/pdk_missing_rule", check::kit);
        CHECK(cut_down.nm("Act_b") == 210, "the cut-down table is read (Act_b " << cut_down.nm("Act_b") << " nm)");
        CHECK(!cut_down.has("M1_b"), "the cut-down table has no M1_b");
        EXPECT_ERROR(RuleError, "looking up M1_b in a table without it", "M1_b", cut_down.nm("M1_b"));
        EXPECT_ERROR(RuleError, "a row template from a table without M1_b", "M1_b", make_template(cut_down, 480, 420));

        // GARBLED VALUES
        auto garbled = Rules::load(cases + "/pdk_garbled_rule", check::kit);
        EXPECT_ERROR(RuleError, "Act_b given as the text \"0.21um\"", "Act_b", garbled.nm("Act_b"));
        EXPECT_ERROR(RuleError, "Gat_b given as -0.18", "Gat_b", garbled.nm("Gat_b"));
        CHECK(garbled.nm("M1_b") == 180, "a good rule beside the garbled ones is still read (M1_b " << garbled.nm("M1_b") << " nm)");
        EXPECT_ERROR(RuleError, "a rule table that is not valid JSON", "not valid JSON",
                     Rules::load(cases + "/pdk_garbled_json", check::kit));

        // UNKNOWN KIT
        EXPECT_ERROR(RuleError, "rule table of the kit 'nokit'", "nokit", Rules::load(check::pdk_root(), "nokit"));
        EXPECT_ERROR(RuleError, "technology LEF of the kit 'nokit'", "nokit", tech_lef_path(check::pdk_root(), "nokit"));
    });
}
