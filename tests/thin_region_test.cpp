#include <algorithm>
#include <fstream>

#include <nlohmann/json.hpp>

#include "place/place.h"
#include "route/route.h"
#include "support.h"

using namespace ovs;

namespace {

const Item &device(const CellSpec &cell, const std::string &name) {
    for (auto &item : cell.items)
        if (item.name == name) return item;
    throw std::runtime_error(cell.name + " has no item " + name);
}

int index_of(const CellSpec &cell, const std::string &name) {
    for (size_t i = 0; i < cell.items.size(); ++i)
        if (cell.items[i].name == name) return static_cast<int>(i);
    throw std::runtime_error(cell.name + " has no item " + name);
}

bool names(const std::vector<std::string> &refusals, const std::string &needle) {
    return std::any_of(refusals.begin(), refusals.end(),
                       [&](const std::string &refusal) { return refusal.find(needle) != std::string::npos; });
}

std::string listed(const std::vector<std::string> &refusals) {
    std::string text;
    for (auto &refusal : refusals) text += (text.empty() ? "" : "; ") + refusal;
    return text.empty() ? "nothing" : text;
}

}  // namespace

int main(int argc, char **argv) {
    return check::run([&] {
        const auto rules = Rules::load(check::pdk_root(), check::kit);
        const auto row = check::kit_row(rules);
        const Coord grid = rules.grid();
        const std::string folder = check::cases_folder(argc, argv);
        const std::string runs = check::run_folder(argc, argv);

        // MISSING RULES
        // The kit's table less one rule of the thin region or the pin at a time.
        auto pitches = read_tech_lef(tech_lef_path(check::pdk_root(), check::kit));
        std::ifstream kit_table(deck_table_path(check::pdk_root(), check::kit));
        const auto table = nlohmann::json::parse(kit_table);
        for (const char *key : {"TGO_a", "TGO_b", "TGO_c", "TGO_d", "TGO_e", "TGO_f", "NW_d", "Mn_a", "Mn_b", "Mn_c", "V1_a"}) {
            auto trimmed = table;
            trimmed["drc_rules"].erase(key);
            const std::string path = runs + "/no_" + key + ".json";
            std::ofstream(path) << trimmed.dump();
            auto less = Rules::load_file(path);
            CHECK(!less.has(key) && less.has("grid"), "the table written without " << key << " lacks it");
            EXPECT_ERROR(RuleError, std::string("a rule table without ") + key, key,
                         make_template(less, pitches.metal2, pitches.metal1));
        }

        // TEMPLATE
        CHECK(row.hole_low >= row.tgo_margin && 2 * row.hole_low >= rules.nm("TGO_f"),
              "the hole starts " << row.hole_low << " nm above the VSS edge, past a neighbour's oxide ("
                                 << row.tgo_margin << ") and half of TGO.f");
        CHECK(row.hole_high - row.hole_low >= rules.nm("TGO_e"), "the hole is at least TGO.e tall");
        CHECK(row.thin_nmos.low - row.hole_low == rules.nm("TGO_d") && row.hole_high - row.thin_nmos.high == rules.nm("TGO_d"),
              "the thin nMOS band keeps TGO.d from the hole's top and bottom");
        CHECK(row.island.low - row.hole_low >= rules.nm("TGO_d") && row.hole_high - row.island.high >= rules.nm("TGO_d"),
              "the island's Activ band keeps TGO.d from the hole's top and bottom");

        // STANDING ABOVE THE HOLE
        // An hv nMOS aligned to the top of its band whose Activ starts exactly
        // TGO.c above the hole may stand over it, and one grid step lower may not.
        Item tall;
        tall.name = "tall";
        tall.band = BandKind::nmos;
        tall.length = rules.nm("Gat_a3");
        tall.finger_width = row.nmos.high - (row.hole_high + rules.nm("TGO_c"));
        CHECK(stands_above_hole(row, tall), "an hv nMOS " << tall.finger_width << " nm wide stands above the hole");
        tall.finger_width += grid;
        CHECK(!stands_above_hole(row, tall), "an hv nMOS one grid step wider does not");

        // CELL
        const CellSpec cell = with_tie_columns(row, read_cell(folder + "/thin_input/thin_input.toml"));
        CHECK(device(cell, "XMPI").thin && device(cell, "XMPI").band == BandKind::island,
              "the thin pMOS goes to the VDDL island");
        CHECK(device(cell, "XMNI").thin && device(cell, "XMNI").band == BandKind::thin_nmos,
              "the thin nMOS goes to the thin nMOS band");
        CHECK(!device(cell, "XMN1").thin && !stands_above_hole(row, device(cell, "XMN1")),
              "the hv pull-down XMN1 is too wide to stand above the hole");
        CHECK(std::count(cell.supplies.begin(), cell.supplies.end(), "VDDL") == 1, "VDDL is among the supplies");

        // A PLACEMENT AT THE LIMITS
        // Pull-downs sharing a column, the thin nMOS hole_units further on,
        // then the island with its pMOS and tie, each at the least gap.
        auto gap = [&](const char *a, const char *b) { return pair_spacing(row, device(cell, a), device(cell, b)).gap; };
        Placement placement;
        placement.items.resize(cell.items.size());
        auto put = [&](const char *name, int start, bool flipped = false) {
            placement.items[index_of(cell, name)] = {start, flipped};
            return start + device(cell, name).span_units();
        };
        const std::string tie = cell.items.back().name;
        int end = put("XMN1", edge_units(row, device(cell, "XMN1")), true);
        end = put("XMN2", end);
        CHECK(gap("XMN2", "XMNI") == row.hole_units, "an hv and a thin nMOS keep hole_units (" << row.hole_units << ") apart");
        const int thin_start = end + row.hole_units;
        end = put("XMNI", thin_start);
        end = put("XMPI", end + gap("XMNI", "XMPI"));
        const int tie_start = end + gap("XMPI", tie.c_str());
        end = put(tie.c_str(), tie_start);
        placement.width_units = end + edge_units(row, device(cell, tie.c_str()));

        const Coord thin_left = thin_start * row.unit - row.contact_reach;
        const Coord thick_right = (thin_start - row.hole_units) * row.unit + row.contact_reach;
        const Coord tie_right = (tie_start + device(cell, tie.c_str()).span_units()) * row.unit + row.contact_reach;
        placement.hole = {thin_left - rules.nm("TGO_b"), tie_right + rules.nm("TGO_b")};
        auto refusals = region_refusals(row, cell, placement);
        CHECK(refusals.empty(), "the hole at TGO.b round the thin nMOS and the tie is accepted; refused: " << listed(refusals));

        // HOLE EDGE ONE GRID STEP TOO CLOSE
        auto moved = placement;
        moved.hole.left += grid;
        refusals = region_refusals(row, cell, moved);
        CHECK(names(refusals, "XMNI breaks TGO.b"), "a thin nMOS one grid step inside TGO.b is refused: " << listed(refusals));

        moved = placement;
        moved.hole.left = thick_right + rules.nm("TGO_a");
        refusals = region_refusals(row, cell, moved);
        CHECK(refusals.empty(), "the hole edge TGO.a from the hv pull-down is accepted; refused: " << listed(refusals));
        moved.hole.left -= grid;
        refusals = region_refusals(row, cell, moved);
        CHECK(names(refusals, "XMN2 breaks TGO.a"), "an hv nMOS one grid step inside TGO.a is refused: " << listed(refusals));

        moved = placement;
        moved.hole.right -= grid;
        refusals = region_refusals(row, cell, moved);
        CHECK(names(refusals, tie + " breaks"), "a tie one grid step inside TGO.b at the right edge is refused: " << listed(refusals));

        // THIN OUTSIDE, HV INSIDE
        moved = placement;
        moved.hole.left = (placement.items[index_of(cell, "XMPI")].start * row.unit - row.contact_reach) - rules.nm("TGO_b");
        refusals = region_refusals(row, cell, moved);
        CHECK(names(refusals, "XMNI breaks TGO.b"), "a thin nMOS outside the hole is refused by name: " << listed(refusals));
        moved = placement;
        moved.hole.left = row.hole_side;
        refusals = region_refusals(row, cell, moved);
        CHECK(names(refusals, "XMN1 breaks TGO.a") && names(refusals, "XMN2 breaks TGO.a"),
              "hv pull-downs inside the hole are refused by name: " << listed(refusals));

        // HOLE ITSELF
        moved = placement;
        moved.hole = {};
        refusals = region_refusals(row, cell, moved);
        CHECK(names(refusals, "the ThickGateOx hole breaks TGO.e") && names(refusals, "XMPI breaks TGO.b"),
              "a thin cell with no hole is refused: " << listed(refusals));
        moved = placement;
        moved.hole.right = placement.width_units * row.unit - row.hole_side;
        refusals = region_refusals(row, cell, moved);
        CHECK(!names(refusals, "TGO.f"), "a hole that ends exactly hole_side from the right side keeps TGO.f: " << listed(refusals));
        moved.hole.right += grid;
        refusals = region_refusals(row, cell, moved);
        CHECK(names(refusals, "the ThickGateOx hole breaks TGO.f"),
              "a hole one grid step closer to the side is refused: " << listed(refusals));

        // SPLIT ISLAND
        // The thin nMOS between the island's pMOS and its tie, each at the
        // least pair gap, keeps every pair rule but would stand in the island NWell.
        const CellSpec split = with_tie_columns(row, read_cell(folder + "/thin_split/thin_split.toml"));
        const std::string split_tie = split.items.back().name;
        auto split_gap = [&](const std::string &a, const std::string &b) {
            return pair_spacing(row, device(split, a), device(split, b)).gap;
        };
        Placement apart;
        apart.items.resize(split.items.size());
        auto place_split = [&](const std::string &name, int start) {
            apart.items[index_of(split, name)] = {start, false};
            return start + device(split, name).span_units();
        };
        const int island_start = edge_units(row, device(split, "XMPI"));
        end = place_split("XMPI", island_start);
        end = place_split("XMNI", end + split_gap("XMPI", "XMNI"));
        const int split_tie_start = end + split_gap("XMNI", split_tie);
        end = place_split(split_tie, split_tie_start);
        end = place_split("XMN1", end + split_gap(split_tie, "XMN1"));
        apart.width_units = end + edge_units(row, device(split, "XMN1"));
        apart.hole = {island_start * row.unit - row.contact_reach - rules.nm("TGO_b"),
                      (split_tie_start + device(split, split_tie).span_units()) * row.unit + row.contact_reach +
                          rules.nm("TGO_b")};
        refusals = region_refusals(row, split, apart);
        CHECK(refusals.size() == 1 && names(refusals, "XMNI breaks NW.d"),
              "a thin nMOS between two items of the island is refused, and nothing else: " << listed(refusals));

        // PLACEMENT MODEL
        // The model finds a placement at the width above, and the hole it
        // draws passes the same rules.
        // At every width from the one above to a roomy one, the placement
        // model's first placement passes the same rules, and it never splits an island.
        SolverLimits limits;
        limits.rlimit = 20000000;
        for (auto *spec : {&cell, &split})
            for (int width_units = apart.width_units; width_units <= apart.width_units + 10; width_units += 2) {
                auto placed = place_cell(row, *spec, width_units, {}, limits);
                if (placed.status != PlaceStatus::placed) {
                    CHECK(spec == &cell && width_units < placement.width_units,
                          spec->name << " has no placement at " << width_units << " columns");
                    continue;
                }
                refusals = region_refusals(row, *spec, placed.placement);
                CHECK(refusals.empty() && !placed.placement.hole.empty(),
                      spec->name << " at " << width_units << " columns has its hole at " << placed.placement.hole.left
                                 << " to " << placed.placement.hole.right << " nm; refused: " << listed(refusals));
            }
        // NO SQUARES
        // Four nodes of one net at the corners of a square would leave a
        // Metal1 hole under M1.b; the router must never draw one.
        auto first = place_cell(row, cell, 2 * ((placement.width_units + 1) / 2), {}, limits);
        CHECK(first.status == PlaceStatus::placed, "thin_input places for routing");
        if (first.status == PlaceStatus::placed) {
            SolverLimits route_limits;
            route_limits.rlimit = 100000000;
            auto routed = route_cell(row, cell, realise(row, cell, first.placement), route_limits);
            CHECK(routed.status == RouteStatus::routed, "thin_input routes at " << first.placement.width_units << " columns");
            int squares = 0;
            auto &metal = routed.routing.metal;
            for (size_t c = 1; c + 1 < metal.size(); ++c)
                for (size_t j = 0; j + 1 < metal[c].size(); ++j) {
                    int net = metal[c][j];
                    if (net >= 0 && metal[c + 1][j] == net && metal[c][j + 1] == net && metal[c + 1][j + 1] == net) ++squares;
                }
            CHECK(routed.status == RouteStatus::routed && squares == 0,
                  "its routing holds " << squares << " squares of four nodes of one net");
        }

        WidthCount width = count_width(row, cell);
        CHECK(width.bound <= placement.width_units,
              "the counted bound (" << width.bound << " columns) is no wider than the placement at the limits");

        // BOUND WITH ITEMS THAT STAND ABOVE
        // Adding items never narrows a cell, so the bound of thin_nand must
        // not fall under that of the same cell without its two hv pull-downs,
        // which may stand above the hole.
        const CellSpec nand = with_tie_columns(row, read_cell(folder + "/thin_nand/thin_nand.toml"));
        CHECK(stands_above_hole(row, device(nand, "XMN1")) && island_gap(row, device(nand, "XMN1")) > 0,
              "thin_nand's XMN1 may stand above the hole but not above the island");
        CellSpec thin_only = nand;
        thin_only.items.erase(std::remove_if(thin_only.items.begin(), thin_only.items.end(),
                                             [](const Item &item) { return item.band == BandKind::nmos; }),
                              thin_only.items.end());
        int with_hv = count_width(row, nand).bound, without_hv = count_width(row, thin_only).bound;
        CHECK(with_hv >= without_hv, "the bound of thin_nand (" << with_hv << " columns) is no less than without its hv pull-downs ("
                                                                << without_hv << ")");
    });
}
