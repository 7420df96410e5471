#include <algorithm>
#include <fstream>

#include <nlohmann/json.hpp>

#include "ovgen/generate.h"
#include "support.h"

using namespace ovs;

namespace {

Rect via_square(const RowTemplate &row, int column, int track) {
    Coord x = row.column_x(column), y = row.track_y(track), half = row.via / 2;
    return {x - half, y - half, x + half, y + half};
}

bool near_any(const RowTemplate &row, const Rect &shape, const std::vector<Rect> &others) {
    return std::any_of(others.begin(), others.end(),
                       [&](const Rect &other) { return closer_than(shape, other, row.metal2_space); });
}

bool listed(const std::vector<int> &tracks, int track) {
    return std::find(tracks.begin(), tracks.end(), track) != tracks.end();
}

// The kit's rule table with one rule removed or replaced, written to path.
std::string edited_table(const std::string &path, const std::string &rule, const nlohmann::json *value) {
    std::ifstream in(deck_table_path(check::pdk_root(), check::kit));
    auto table = nlohmann::json::parse(in);
    if (value) table["drc_rules"][rule] = *value;
    else table["drc_rules"].erase(rule);
    std::ofstream(path) << table.dump(2);
    return path;
}

// Keeps each item at starts between low and high only, by excluding every
// other start in both flips.
void confine(std::vector<Exclusion> &exclusions, int width_units, int item, int low, int high) {
    for (int start = 0; start <= width_units; ++start)
        if (start < low || start > high)
            for (bool flipped : {false, true}) exclusions.push_back({width_units, {{item, {start, flipped}}}});
}

int item_index(const CellSpec &cell, const std::string &name) {
    for (size_t i = 0; i < cell.items.size(); ++i)
        if (cell.items[i].name == name) return static_cast<int>(i);
    throw std::runtime_error("no item " + name);
}

bool uses_metal2(const CellLayout &layout) {
    return std::any_of(layout.shapes.begin(), layout.shapes.end(), [](const Shape &shape) {
        return (shape.layer.number == layers::metal2.number || shape.layer.number == layers::via1.number) &&
               shape.net != "VDDL";
    });
}

}  // namespace

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string cases = check::cases_folder(argc, argv);
        const std::string runs = check::run_folder(argc, argv);
        auto rules = Rules::load(check::pdk_root(), check::kit);
        auto row = check::kit_row(rules);
        const Coord grid = rules.grid();

        // RULES
        CHECK(rules.nm("M2_c1") == 50, "M2.c1 is read from the kit's maximal deck as " << rules.nm("M2_c1") << " nm");
        for (auto name : {"good", "wider", "missing", "garbled", "twice"}) {
            Rules deck = rules;
            deck.read_deck(cases + "/maximal_deck/" + name + ".drc");
            std::string what = std::string("the deck ") + name;
            if (std::string(name) == "good") CHECK(deck.nm("M2_c1") == 50, what << " gives M2.c1 as 50 nm");
            else if (std::string(name) == "wider") CHECK(deck.nm("M2_c1") == 60, what << " gives M2.c1 as 60 nm");
            else {
                EXPECT_ERROR(RuleError, what + " asked for M2_c1", "M2.c1", deck.nm("M2_c1"));
                EXPECT_ERROR(RuleError, what + " under a row template", "M2.c1", make_template(deck, 480, 420));
            }
        }
        Rules no_deck = rules;
        no_deck.read_deck(cases + "/maximal_deck/absent.drc");
        EXPECT_ERROR(RuleError, "a maximal deck that does not exist", "M2.c1", no_deck.nm("M2_c1"));
        nlohmann::json text = "0.21um", negative = -0.2;
        for (auto &[rule, value] : std::vector<std::pair<std::string, const nlohmann::json *>>{
                 {"Mn_b", nullptr}, {"Mn_a", &text}, {"Mn_d", &negative}, {"V1_b", nullptr}, {"Vn_c1", &text}}) {
            auto table = Rules::load_file(edited_table(runs + "/" + rule + ".json", rule, value));
            table.read_deck(maximal_deck_path(check::pdk_root(), check::kit));
            std::string what = "a rule table with " + rule + (value ? " garbled" : " missing");
            EXPECT_ERROR(RuleError, what, rule, make_template(table, 480, 420));
        }

        // WIDTHS AND ENCLOSURES (M2.a, M2.c, M2.c1, V1.c, V1.c1)
        Rect via = via_square(row, 4, 8), wire = metal2_shape(row, false, 4, 8), pad = metal2_shape(row, true, 4, 8);
        Rect landing = node_shape(row, NodeShape::pin, 4, 8);
        CHECK(wire.y1 - wire.y0 == rules.nm("Mn_a"), "a Metal2 wire is " << wire.y1 - wire.y0 << " nm wide, M2.a");
        CHECK(pad.x1 - via.x1 == rules.nm("M2_c1") && via.x0 - pad.x0 == rules.nm("M2_c1"),
              "the Metal2 over a Via1 ends " << pad.x1 - via.x1 << " nm past it along the track, M2.c1");
        CHECK(pad.y1 - via.y1 >= rules.nm("Mn_c"), "and covers it by " << pad.y1 - via.y1 << " nm across, M2.c");
        CHECK(landing.x1 - via.x1 >= rules.nm("V1_c1") && landing.y1 - via.y1 >= rules.nm("V1_c"),
              "its Metal1 landing covers it by " << landing.x1 - via.x1 << " and " << landing.y1 - via.y1
                                                 << " nm, V1.c1 and V1.c");
        Rules wider = rules;
        wider.read_deck(cases + "/maximal_deck/wider.drc");
        auto wide_row = check::kit_row(wider);
        CHECK(metal2_shape(wide_row, true, 4, 8).x1 - via.x1 == 60, "a wider M2.c1 in the deck widens the end caps");

        // SPACING (M2.b, V1.b)
        // Neighbouring tracks keep 0.22 um; at a pitch that leaves exactly
        // M2.b they are accepted, and one grid step closer refused.
        CHECK(!closer_than(metal2_shape(row, true, 4, 8), metal2_shape(row, true, 4, 9), row.metal2_space),
              "Via1 pads on neighbouring tracks keep M2.b");
        for (Coord pitch : {2 * row.metal2_half + row.metal2_space, 2 * row.metal2_half + row.metal2_space - grid}) {
            auto tight = make_template(rules, 480, pitch);
            bool clash = closer_than(metal2_shape(tight, false, 4, 8), metal2_shape(tight, false, 4, 9), tight.metal2_space);
            bool expected = pitch < 2 * row.metal2_half + row.metal2_space;
            CHECK(clash == expected, "at a track pitch of " << pitch << " nm two wires " << (clash ? "clash" : "keep M2.b"));
        }
        CHECK(closer_than(metal2_shape(row, true, 4, 8), metal2_shape(row, true, 6, 8), row.metal2_space) &&
                  !closer_than(metal2_shape(row, true, 4, 8), metal2_shape(row, true, 7, 8), row.metal2_space),
              "two Via1 pads on one track clash two columns apart and keep M2.b three apart");
        CHECK(closer_than(via_square(row, 4, 8), via_square(row, 5, 8), row.via_space) &&
                  !closer_than(via_square(row, 4, 8), via_square(row, 6, 8), row.via_space) &&
                  !closer_than(via_square(row, 4, 8), via_square(row, 4, 9), row.via_space),
              "two Via1 break V1.b one column apart and keep it two columns or one track apart");

        // TOP AND BOTTOM EDGES
        CellSpec open;
        auto tracks = metal2_tracks(row, open);
        CHECK(row.metal2_edge == row.rail_half + row.metal2_space,
              "Metal2 keeps " << row.metal2_edge << " nm from the top and bottom edges, half the rail plus M2.b");
        CHECK(!listed(tracks, 1) && listed(tracks, 2) && listed(tracks, 16) && !listed(tracks, 17),
              "internal Metal2 takes tracks 2 to 16 (" << tracks.size() << " tracks)");
        auto edge_row = row;
        edge_row.metal2_edge = row.track_y(1) - row.metal2_half;
        CHECK(listed(metal2_tracks(edge_row, open), 1), "a wire exactly metal2_edge from the bottom is accepted");
        edge_row.metal2_edge += grid;
        CHECK(!listed(metal2_tracks(edge_row, open), 1), "one grid step closer it is refused");

        // SIDE EDGES (M5)
        const int width = 20;
        CHECK(row.metal2_side * 2 >= row.metal2_space, "Metal2 keeps " << row.metal2_side << " nm from a side, half of M2.b");
        CHECK(metal2_inside(row, width, false, 1, 8) && !metal2_inside(row, width, true, 1, 8) &&
                  metal2_inside(row, width, true, 2, 8) && !metal2_inside(row, width, true, width - 1, 8),
              "a wire may reach column 1, a Via1 no nearer a side than column 2");
        auto side_row = row;
        side_row.metal2_side = row.column_x(1) - row.metal2_cap;
        CHECK(metal2_inside(side_row, width, true, 1, 8), "a Via1 pad exactly metal2_side from the side is accepted");
        side_row.metal2_side += grid;
        CHECK(!metal2_inside(side_row, width, true, 1, 8), "one grid step closer it is refused");

        // VDDL PIN (M3)
        Rect pin = vddl_pin(row, 10, 4);
        CHECK(pin.y1 == row.mid_height() + row.strap_reach && pin.y0 == row.track_y(4) - row.metal2_cap,
              "the VDDL pin runs from its Via1 pad (" << pin.y0 << ") to the mid-height plus the strap landing (" << pin.y1
                                                      << ")");
        CHECK(row.strap_reach == rules.nm("Mn_a") / 2 + rules.nm("Vn_c1"), "the landing is half a strap plus the Via2 end cap");
        CHECK(row.height - pin.y1 >= row.metal2_edge && pin.y0 >= row.metal2_edge,
              "it stays metal2_edge clear of both edges");
        CHECK(!near_any(row, metal2_shape(row, false, 12, 6), {pin}) && near_any(row, metal2_shape(row, false, 11, 6), {pin}),
              "beside the pin a wire two columns off keeps M2.b and one column off is refused");
        int above = 4;
        while (near_any(row, metal2_shape(row, false, 10, above), {pin})) ++above;
        Coord gap = metal2_shape(row, false, 10, above).y0 - pin.y1;
        CHECK(gap >= row.metal2_space && !near_any(row, metal2_shape(row, false, 10, above), {pin}),
              "track " << above << " over the pin's column is free, " << gap << " nm above the pin");
        auto pin_row = row;
        pin_row.metal2_space = gap;
        CHECK(!near_any(pin_row, metal2_shape(pin_row, false, 10, above), {pin}), "at exactly that space it is accepted");
        pin_row.metal2_space = gap + grid;
        CHECK(near_any(pin_row, metal2_shape(pin_row, false, 10, above), {pin}), "and one grid step more refuses it");

        // SIGNAL PIN ACCESS
        auto access = pin_access(row, 10, 8);
        CHECK(near_any(row, metal2_shape(row, false, 10, 10), access) && !near_any(row, metal2_shape(row, false, 10, 11), access),
              "on the pad's column Metal2 is refused two tracks away and accepted three away");
        CHECK(near_any(row, metal2_shape(row, false, 11, 8), access) && !near_any(row, metal2_shape(row, false, 12, 8), access),
              "beside the pad a wire one column off is refused and two columns off accepted");
        CHECK(near_any(row, metal2_shape(row, true, 12, 8), access) && !near_any(row, metal2_shape(row, true, 13, 8), access),
              "a Via1 pad two columns off breaks M2.b with the pad a block lands there, three off keeps it");

        // VKEEP NEIGHBOURS (M2)
        auto beside = keeper_neighbours(row, {false, 10, 8}, false);
        auto has = [&](const std::vector<NodeRef> &list, NodeRef ref) {
            return std::find(list.begin(), list.end(), ref) != list.end();
        };
        CHECK(has(beside, {false, 10, 9}) && has(beside, {false, 10, 7}) && has(beside, {true, 10, 9}) &&
                  has(beside, {true, 10, 8}),
              "beside VKEEP on Metal1 the next tracks on both metals and the Metal2 over it are held");
        CHECK(!has(beside, {false, 10, 10}) && !has(beside, {false, 11, 8}),
              "two tracks away, or along its own track, a node is free");
        auto run = keeper_neighbours(row, {false, 10, 8}, true);
        CHECK(has(run, {false, 12, 8}) && has(run, {false, 8, 8}) && !has(run, {false, 13, 8}),
              "beside a vertical VKEEP run the nearest columns that M1.b leaves are held, the next are free");
        auto contact = keeper_contact_neighbours(row, 10, 8);
        CHECK(has(contact, {true, 10, 8}) && has(contact, {true, 10, 9}) && has(contact, {true, 10, 7}),
              "over a VKEEP contact the Metal2 over it and on the next tracks is held");
        CHECK(!has(contact, {true, 10, 10}) && !has(contact, {true, 11, 8}) &&
                  std::none_of(contact.begin(), contact.end(), [](const NodeRef &ref) { return !ref.metal2; }),
              "two tracks away or along its track Metal2 is free, and no Metal1 beside the contact is held");
        CellSpec lc2;
        CHECK(keeper_neighbour_allowed(lc2, "VDDH") && keeper_neighbour_allowed(lc2, "VKEEP") &&
                  !keeper_neighbour_allowed(lc2, "VSS") && !keeper_neighbour_allowed(lc2, "n1"),
              "a held neighbour may be VDDH or VKEEP, never VSS or a signal");

        // ISLAND IN MID-CELL (M3)
        // Five nets cross the island, and its contacts fill one more Metal1
        // track. The pin closes Metal2 up to track 10 over three columns. With
        // tracks 5, 6 and 13 free it leaves 3 + 1 tracks at any column it may
        // take, under the demand, so the placement is refused; with 5, 12 and
        // 13 it leaves 3 + 2 at the island's gate, exactly the demand there.
        auto mid = read_cell(cases + "/island_mid/island_mid.toml");
        mid = with_gate_columns(row, with_tie_columns(row, mid));
        const int units = 2 * 40;
        auto placed_with = [&](const std::vector<int> &free, bool middle) {
            CellSpec cell = mid;
            cell.reserved_tracks.clear();
            for (int track = 1; track < row.tracks; ++track)
                if (!listed(free, track)) cell.reserved_tracks.push_back(track);
            std::vector<Exclusion> exclusions;
            for (auto name : {"XML1", "XML2", "XML3"}) confine(exclusions, units, item_index(cell, name), 0, 24);
            for (auto name : {"XMR1", "XMR2", "XMR3"}) confine(exclusions, units, item_index(cell, name), 56, units);
            for (size_t i = 0; i < cell.items.size(); ++i)
                if (cell.items[i].band == BandKind::island)
                    middle ? confine(exclusions, units, static_cast<int>(i), 30, 50)
                           : confine(exclusions, units, static_cast<int>(i), 58, units);
            return place_cell(row, cell, units, exclusions, SolverLimits{}).status == PlaceStatus::placed;
        };
        CHECK(!placed_with({5, 6, 13}, true), "the island mid-cell under the pin with tracks 5, 6 and 13 is refused");
        CHECK(placed_with({5, 12, 13}, true), "with tracks 5, 12 and 13, at the limit, it is placed");
        CHECK(placed_with({5, 6, 13}, false), "with tracks 5, 6 and 13 and the island beyond the crossings it is placed");

        // METAL1 ALONE
        for (auto name : {"ovs_inv_1", "ovs_tie"}) {
            auto cell = read_cell(cases + "/../../cells/" + name + "/" + name + ".toml");
            auto result = generate_cell(row, cell, GenerateLimits{});
            CHECK(!uses_metal2(result.layout), name << " routes in Metal1 alone, with no Metal2 or Via1");
        }
    });
}
