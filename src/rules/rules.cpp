#include "rules/rules.h"

#include <cmath>
#include <fstream>
#include <sstream>

#include <nlohmann/json.hpp>

namespace ovs {

namespace {

// KIT LOOKUP
const std::map<std::string, std::string> kit_tables = {
    {"ihp-sg13g2", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"},
};

}  // namespace

std::string deck_table_path(const std::string &pdk_root, const std::string &kit) {
    auto found = kit_tables.find(kit);
    if (found == kit_tables.end())
        throw RuleError("unknown kit '" + kit + "': only ihp-sg13g2 has a rule table reader");
    if (pdk_root.empty()) throw RuleError("PDK_ROOT is not set");
    return pdk_root + "/" + kit + "/" + found->second;
}

Rules Rules::load(const std::string &pdk_root, const std::string &kit) {
    return load_file(deck_table_path(pdk_root, kit));
}

Rules Rules::load_file(const std::string &path) {
    std::ifstream in(path);
    if (!in) throw RuleError("cannot read rule table " + path);
    std::stringstream text;
    text << in.rdbuf();

    nlohmann::json document;
    try {
        document = nlohmann::json::parse(text.str());
    } catch (const nlohmann::json::exception &error) {
        throw RuleError("rule table " + path + " is not valid JSON: " + error.what());
    }
    if (!document.is_object() || !document.contains("drc_rules") || !document["drc_rules"].is_object())
        throw RuleError("rule table " + path + " has no drc_rules object");

    // Only numbers are kept; a rule that the generator asks for and that is
    // not a number fails at the lookup with its name.
    Rules rules;
    rules.source_ = path;
    for (auto &[name, value] : document["drc_rules"].items())
        if (value.is_number()) rules.values_[name] = value.get<double>();
    return rules;
}

double Rules::value(const std::string &name) const {
    auto found = values_.find(name);
    if (found == values_.end())
        throw RuleError("rule " + name + " is missing or not a number in " + source_);
    if (!std::isfinite(found->second) || found->second < 0)
        throw RuleError("rule " + name + " has an unusable value in " + source_);
    return found->second;
}

Coord Rules::nm(const std::string &name) const {
    double um = value(name);
    auto result = static_cast<Coord>(std::llround(um * 1000.0));
    if (name != "grid") {
        Coord step = grid();
        if (step <= 0) throw RuleError("rule grid must be positive in " + source_);
        result = ceil_to(result, step);
    }
    return result;
}

}  // namespace ovs
