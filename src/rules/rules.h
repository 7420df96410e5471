// Rule table of the kit's KLayout DRC deck, read by rule name.
#pragma once

#include <cstdint>
#include <map>
#include <stdexcept>
#include <string>

namespace ovs {

using Coord = std::int64_t;  // nm

struct RuleError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

class Rules {
public:
    // Reads the deck of KIT under PDK_ROOT.
    static Rules load(const std::string &pdk_root, const std::string &kit);
    static Rules load_file(const std::string &path);

    // Length rules in nm, snapped to the manufacturing grid.
    Coord nm(const std::string &name) const;
    double value(const std::string &name) const;
    bool has(const std::string &name) const { return values_.count(name) != 0; }
    // Rules that the table lacks, read from the output lines of the kit's
    // maximal deck (M2.c1 as M2_c1); an unreadable one fails when asked for.
    void read_deck(const std::string &path);
    Coord grid() const { return nm("grid"); }
    const std::string &source() const { return source_; }

private:
    std::map<std::string, double> values_;
    std::map<std::string, std::string> unreadable_;   // rule -> why the deck gave no value
    std::string source_;
};

std::string deck_table_path(const std::string &pdk_root, const std::string &kit);
std::string maximal_deck_path(const std::string &pdk_root, const std::string &kit);

// Rounds up or down to a multiple of step.
inline Coord ceil_to(Coord value, Coord step) { return ((value + step - 1) / step) * step; }
inline Coord floor_to(Coord value, Coord step) { return (value / step) * step; }
inline Coord ceil_div(Coord value, Coord step) { return (value + step - 1) / step; }

}  // namespace ovs
