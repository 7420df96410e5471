#include "cell/device_rules.h"

#include <cstdio>

namespace ovs {

namespace {

// Gat_a3 in the table is Gat.a3 in the rule book.
std::string rule_label(const std::string &key) {
    std::string label = key;
    auto split = label.find('_');
    if (split != std::string::npos) label[split] = '.';
    return label;
}

std::string microns(Coord nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f um", static_cast<double>(nm) / 1000.0);
    return text;
}

struct SizeRule {
    std::string key;
    Coord limit;
};

SizeRule size_rule(const Rules &rules, const std::string &key) { return {key, rules.nm(key)}; }

void require(const CellSpec &cell, const Item &item, const std::string &quantity, Coord value, const SizeRule &rule,
             const std::string &detail = std::string()) {
    if (value >= rule.limit) return;
    throw NetlistError(cell.name + ": " + item.name + " " + quantity + " " + microns(value) + detail + " is under " +
                       rule_label(rule.key) + " (" + microns(rule.limit) + ")");
}

}  // namespace

void check_device_sizes(const Rules &rules, const CellSpec &cell) {
    // Every rule is read up front, so a table that lacks one fails for any cell.
    const SizeRule thin_length = size_rule(rules, "Gat_a");
    const SizeRule nmos_length = size_rule(rules, "Gat_a3");
    const SizeRule pmos_length = size_rule(rules, "Gat_a4");
    const SizeRule activ_width = size_rule(rules, "Act_a");

    for (auto &item : cell.items) {
        if (item.kind != ItemKind::mos) continue;

        // GATE LENGTH BY DEVICE TYPE
        const SizeRule *length_rule = nullptr;
        if (item.thin && (item.band == BandKind::thin_nmos || item.band == BandKind::island))
            length_rule = &thin_length;
        else if (!item.p_type && item.band == BandKind::nmos)
            length_rule = &nmos_length;
        else if (item.p_type && (item.band == BandKind::pmos || item.band == BandKind::island))
            length_rule = &pmos_length;
        if (!length_rule)
            throw NetlistError(cell.name + ": " + item.name + " is " + (item.thin ? "a thin " : "an hv ") +
                               (item.p_type ? "pMOS" : "nMOS") +
                               " in a band that does not take it, so its gate length rule is unknown");
        require(cell, item, "gate length", item.length, *length_rule);

        // FINGER WIDTH
        std::string detail;
        if (item.fingers > 1)
            detail = " (" + microns(item.finger_width * item.fingers) + " over " + std::to_string(item.fingers) +
                     " fingers)";
        require(cell, item, "finger width", item.finger_width, activ_width, detail);
    }
}

}  // namespace ovs
