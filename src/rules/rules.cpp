#include "rules/rules.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>
#include <vector>

#include <nlohmann/json.hpp>

namespace ovs {

namespace {

// KIT LOOKUP
const std::map<std::string, std::string> kit_tables = {
    {"ihp-sg13g2", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"},
};
const std::map<std::string, std::string> kit_decks = {
    {"ihp-sg13g2", "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"},
};

// Rules that only the maximal deck gives, by their name there.
const char *const deck_rules[] = {"M2.c1"};

}  // namespace

std::string deck_table_path(const std::string &pdk_root, const std::string &kit) {
    auto found = kit_tables.find(kit);
    if (found == kit_tables.end())
        throw RuleError("unknown kit '" + kit + "': only ihp-sg13g2 has a rule table reader");
    if (pdk_root.empty()) throw RuleError("PDK_ROOT is not set");
    return pdk_root + "/" + kit + "/" + found->second;
}

std::string maximal_deck_path(const std::string &pdk_root, const std::string &kit) {
    auto found = kit_decks.find(kit);
    if (found == kit_decks.end()) throw RuleError("unknown kit '" + kit + "': only ihp-sg13g2 has a deck reader");
    if (pdk_root.empty()) throw RuleError("PDK_ROOT is not set");
    return pdk_root + "/" + kit + "/" + found->second;
}

Rules Rules::load(const std::string &pdk_root, const std::string &kit) {
    Rules rules = load_file(deck_table_path(pdk_root, kit));
    rules.read_deck(maximal_deck_path(pdk_root, kit));
    return rules;
}

// A rule's value is the length at the end of its output line, as in
// output("M2.c1", "Min. Metal2 endcap enclosure of Via1 (...) = 0.05").
void Rules::read_deck(const std::string &path) {
    std::ifstream in(path);
    std::vector<std::string> lines;
    for (std::string line; in && std::getline(in, line);) lines.push_back(line);
    static const std::regex output(R"rx(output\(\s*"([^"]+)"\s*,\s*"(.*)"\s*\))rx");
    static const std::regex tail(R"rx(=\s*([0-9]+(?:\.[0-9]+)?)\s*$)rx");
    for (const char *rule : deck_rules) {
        std::string name = rule, key = name;
        std::replace(key.begin(), key.end(), '.', '_');
        values_.erase(key);
        if (lines.empty()) {
            unreadable_[key] = "rule " + name + " cannot be read: the maximal deck " + path + " cannot be opened or is empty";
            continue;
        }
        std::vector<std::string> found;
        std::smatch match;
        for (auto &line : lines)
            if (line.find('"' + name + '"') != std::string::npos && std::regex_search(line, match, output) &&
                match[1] == name)
                found.push_back(match[2]);
        if (found.size() != 1) {
            unreadable_[key] = "rule " + name + " appears " + std::to_string(found.size()) +
                               " times as an output of the maximal deck " + path + ", where once is expected";
            continue;
        }
        if (!std::regex_search(found[0], match, tail)) {
            unreadable_[key] = "rule " + name + " has no length at the end of its description '" + found[0] +
                               "' in the maximal deck " + path;
            continue;
        }
        values_[key] = std::stod(match[1]);
        unreadable_.erase(key);
    }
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
    auto unread = unreadable_.find(name);
    if (found == values_.end() && unread != unreadable_.end()) throw RuleError(unread->second);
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
