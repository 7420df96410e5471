#include "place/place.h"

#include <algorithm>
#include <cmath>
#include <map>

#include <z3++.h>

namespace ovs {

namespace {

struct Terminal {
    z3::expr column;
    z3::expr net;     // net index
    int tracks;       // contact tracks it fills, 0 for a gate or an uncontacted stack end
    bool gate;
};

// The stack that joins items a and b, if any.
const Stack *find_stack(const std::vector<Stack> &stacks, int a, int b) {
    for (auto &stack : stacks)
        if ((stack.first == a && stack.second == b) || (stack.first == b && stack.second == a)) return &stack;
    return nullptr;
}

int stack_pitch(const std::vector<Stack> &stacks, int a, int b) {
    auto stack = find_stack(stacks, a, b);
    return stack ? stack->pitch : 0;
}

// A transistor may end on either of its diffusion nets, a tie on its own.
bool ends_can_meet(const Item &a, const Item &b) {
    if (a.kind == ItemKind::tie || b.kind == ItemKind::tie) return false;
    return a.source == b.source || a.source == b.drain || a.drain == b.source || a.drain == b.drain;
}

// A first guess in the order of the schematic: each item abuts, shares with
// or stacks on the last one of its half of the row, and a transistor whose
// gate net already has a gate in the other half moves under that gate.
std::vector<ItemPlace> seed_placement(const RowTemplate &row, const CellSpec &cell, const std::vector<Stack> &stacks,
                                      const std::vector<int> &delay) {
    const int count = static_cast<int>(cell.items.size());
    std::vector<ItemPlace> seed(count);
    int last[2] = {-1, -1};
    std::map<std::pair<std::string, bool>, int> gate_column[2];   // gate net and thin -> column
    struct PlacedGate {
        int column;
        Coord length;
        bool thin;
    };
    std::vector<PlacedGate> gates[2];   // every gate placed

    // Gates of the two halves share a column or keep Gat.b1 apart.
    auto clashes = [&](const Item &item, const ItemPlace &place, int half) {
        if (item.kind != ItemKind::mos) return false;
        for (auto &column : item_columns(item, place)) {
            if (!column.gate) continue;
            for (auto &other : gates[1 - half]) {
                int gap = gate_pitch(row, item.length, other.length);
                int apart = std::abs(column.x - other.column);
                if ((apart > 0 || other.thin != item.thin) && apart < gap) return true;
            }
        }
        return false;
    };

    for (int i = 0; i < count; ++i) {
        auto &item = cell.items[i];
        int half = item.band == BandKind::pmos ? 0 : 1;

        // The next item of this half may share the net that this one ends on.
        std::vector<std::string> next_nets;
        for (int k = i + 1; k < count; ++k)
            if ((cell.items[k].band == BandKind::pmos) == (half == 0)) {
                next_nets = {cell.items[k].source, cell.items[k].drain};
                break;
            }
        ItemPlace best{1 << 20, false};
        int best_shift = 0;   // a stack moves with its first item
        bool best_shares = false;
        for (bool flipped : {false, true}) {
            if (flipped && item.kind == ItemKind::tie) continue;
            auto columns = item_columns(item, ItemPlace{0, flipped});
            int start = edge_units(row, item), shift = 0;
            int previous = last[half];
            bool stacked = false;
            if (previous >= 0) {
                auto &before = cell.items[previous];
                auto ends = item_columns(before, seed[previous]);
                int end = seed[previous].start + before.span_units();
                auto spacing = pair_spacing(row, before, item);
                int pitch = stack_pitch(stacks, previous, i);
                bool meet = ends.back().net == columns.front().net;
                if (pitch && meet) start = end - (4 - pitch);
                else if (spacing.can_share && meet) start = end;
                else start = std::max(start, end + std::max(spacing.gap, row.activ_units));
                stacked = pitch && meet;
            }
            if (stacked) {
                shift = delay[i];
                auto moved = seed[previous];
                while (clashes(item, {start + shift, flipped}, half) ||
                       clashes(cell.items[previous], {moved.start + shift, moved.flipped}, half))
                    ++shift;
            } else {
                start += delay[i];
                auto other = gate_column[1 - half].find({item.gate, item.thin});
                if (item.kind == ItemKind::mos && other != gate_column[1 - half].end() &&
                    other->second - item.gate_units >= start)
                    start = other->second - item.gate_units;
                while (clashes(item, {start, flipped}, half)) ++start;
            }
            bool shares = std::count(next_nets.begin(), next_nets.end(), columns.back().net) > 0;
            if (start + shift < best.start + best_shift || (start + shift == best.start + best_shift && shares && !best_shares)) {
                best = {start, flipped};
                best_shift = shift;
                best_shares = shares;
            }
        }
        if (best_shift) {
            // The first item of the stack moves with it, and so do its recorded gates.
            int previous = last[half];
            auto &before = cell.items[previous];
            auto &recorded = gates[half];
            recorded.erase(std::remove_if(recorded.begin(), recorded.end(),
                                          [&](const PlacedGate &gate) {
                                              for (auto &column : item_columns(before, seed[previous]))
                                                  if (column.gate && column.x == gate.column) return true;
                                              return false;
                                          }),
                           recorded.end());
            seed[previous].start += best_shift;
            for (auto &column : item_columns(before, seed[previous]))
                if (column.gate) recorded.push_back({column.x, before.length, before.thin});
            best.start += best_shift;
        }
        seed[i] = best;
        last[half] = i;
        if (item.kind != ItemKind::mos) continue;
        gate_column[half].emplace(std::make_pair(item.gate, item.thin), best.start + item.gate_units);
        for (auto &column : item_columns(item, best))
            if (column.gate) gates[half].push_back({column.x, item.length, item.thin});
    }
    return seed;
}

// REGIONS
// Rules of the ThickGateOx hole and the VDDL island, each with the item that
// it binds (-1 for the hole itself).
struct RegionRule {
    int item;
    std::string rule;
    z3::expr holds;
};

// Thin items stand inside the hole and hv items of the lower half outside
// it, unless they stand above it; a tie may take either side.
std::vector<RegionRule> hole_rules(z3::context &context, const RowTemplate &row, const CellSpec &cell, int width_units,
                                 const std::vector<z3::expr> &start, const z3::expr &left, const z3::expr &right) {
    std::vector<RegionRule> rules;
    auto nm = [&](Coord value) { return context.int_val(static_cast<int64_t>(value)); };
    rules.push_back({-1, "TGO.e", right - left >= nm(row.hole_width)});
    rules.push_back({-1, "TGO.f", left >= nm(row.hole_side) && right <= nm(width_units * row.unit - row.hole_side)});

    const int unit = static_cast<int>(row.unit);
    for (size_t i = 0; i < cell.items.size(); ++i) {
        auto &item = cell.items[i];
        if (item.band == BandKind::pmos || stands_above_hole(row, item)) continue;
        const int index = static_cast<int>(i);
        z3::expr x0 = start[i] * unit - nm(row.contact_reach);
        z3::expr x1 = (start[i] + item.span_units()) * unit + nm(row.contact_reach);
        auto inside = [&](const z3::expr &low, const z3::expr &high, Coord space) {
            return low - left >= nm(space) && right - high >= nm(space);
        };
        auto outside = [&](const z3::expr &low, const z3::expr &high, Coord enclosure) {
            return high + nm(enclosure) <= left || low - nm(enclosure) >= right;
        };
        if (item.kind == ItemKind::tie) {
            z3::expr either = outside(x0, x1, row.thick_activ_enclosure);
            if (fits_in_hole(row, item)) either = either || inside(x0, x1, row.thin_activ_space);
            rules.push_back({index, fits_in_hole(row, item) ? "TGO.a or TGO.b" : "TGO.a", either});
            continue;
        }
        z3::expr gate0 = (start[i] + item.gate_units) * unit - nm(item.length / 2);
        z3::expr gate1 = (start[i] + item.span_units() - item.gate_units) * unit + nm(item.length - item.length / 2);
        if (item.thin) {
            rules.push_back({index, "TGO.b", inside(x0, x1, row.thin_activ_space)});
            rules.push_back({index, "TGO.d", inside(gate0, gate1, row.thin_gate_space)});
        } else {
            rules.push_back({index, "TGO.a", outside(x0, x1, row.thick_activ_enclosure)});
            rules.push_back({index, "TGO.c", outside(gate0, gate1, row.thick_gate_enclosure)});
        }
    }
    return rules;
}

// The island is drawn as one NWell from its first to its last Activ, so
// every lower-half item that may not stand above it keeps its gap outside
// that interval, in columns.
std::vector<RegionRule> island_rules(const RowTemplate &row, const CellSpec &cell, const std::vector<z3::expr> &start,
                                     const z3::expr &left, const z3::expr &right) {
    std::vector<RegionRule> rules;
    for (size_t i = 0; i < cell.items.size(); ++i) {
        auto &item = cell.items[i];
        const int index = static_cast<int>(i);
        if (item.band == BandKind::island) {
            rules.push_back({index, "the island", left <= start[i] && start[i] + item.span_units() <= right});
            continue;
        }
        int gap = island_gap(row, item);
        if (gap == 0) continue;
        rules.push_back({index, island_rule(item), start[i] + item.span_units() + gap <= left || start[i] >= right + gap});
    }
    return rules;
}

bool has_island(const CellSpec &cell) {
    return std::any_of(cell.items.begin(), cell.items.end(), [](const Item &item) { return item.band == BandKind::island; });
}

bool has_thin(const CellSpec &cell) {
    return std::any_of(cell.items.begin(), cell.items.end(), [](const Item &item) { return item.thin; });
}

// The hole shrunk to the Activ and gates inside the hole that the model
// found, with their TGO.b and TGO.d.
Hole tight_hole(const RowTemplate &row, const CellSpec &cell, const Placement &placement, const Hole &found) {
    Hole hole{found.right, found.left};
    for (size_t i = 0; i < cell.items.size(); ++i) {
        auto &item = cell.items[i];
        if (item.band == BandKind::pmos || stands_above_hole(row, item)) continue;
        int start = placement.items[i].start;
        Coord x0 = start * row.unit - row.contact_reach;
        Coord x1 = (start + item.span_units()) * row.unit + row.contact_reach;
        bool tie_inside = fits_in_hole(row, item) && x0 >= found.left && x1 <= found.right;
        if (!item.thin && !tie_inside) continue;
        hole.left = std::min(hole.left, x0 - row.thin_activ_space);
        hole.right = std::max(hole.right, x1 + row.thin_activ_space);
        if (item.kind == ItemKind::mos) {
            Coord first_gate = (start + item.gate_units) * row.unit;
            Coord last_gate = (start + item.span_units() - item.gate_units) * row.unit;
            hole.left = std::min(hole.left, first_gate - item.length / 2 - row.thin_gate_space);
            hole.right = std::max(hole.right, last_gate + item.length - item.length / 2 + row.thin_gate_space);
        }
    }
    return hole;
}

}  // namespace

WidthCount count_width(const RowTemplate &row, const CellSpec &cell) {
    const auto stacks = find_stacks(row, cell);
    const int count = static_cast<int>(cell.items.size());

    // REGIONS
    // Items of one set keep a gap to every other item of the set, so they
    // stand in one order. The hv nMOS, island and thin nMOS form the lower
    // half, which items that may stand above the island or the hole leave,
    // the one with the most partners that it need not keep a gap to first.
    std::vector<int> upper, lower_band, thin_band, lower;
    for (int i = 0; i < count; ++i) {
        auto &item = cell.items[i];
        if (item.band == BandKind::pmos) upper.push_back(i);
        if (item.band == BandKind::nmos) lower_band.push_back(i);
        if (item.band == BandKind::thin_nmos) thin_band.push_back(i);
    }
    for (int i = 0; i < count; ++i)
        if (cell.items[i].band != BandKind::pmos) lower.push_back(i);
    // Of two with as many such partners, an hv item leaves first.
    for (;;) {
        int leaving = -1, most = 0;
        for (int i : lower) {
            int free = 0;
            for (int j : lower)
                if (j != i && !pair_spacing(row, cell.items[i], cell.items[j]).constrained) ++free;
            int score = 2 * free + (free > 0 && cell.items[i].band == BandKind::nmos ? 1 : 0);
            if (score > most) {
                leaving = i;
                most = score;
            }
        }
        if (leaving < 0) break;
        lower.erase(std::find(lower.begin(), lower.end(), leaving));
    }

    WidthCount width;
    for (auto *set : {&upper, &lower_band, &thin_band, &lower}) {
        if (set->empty()) continue;
        int least_margin = 1 << 20, most_margin = 0, spans = 0, joined = 0;
        std::vector<int> least_gap;
        for (int i : *set) {
            auto &item = cell.items[i];
            least_margin = std::min(least_margin, edge_units(row, item));
            most_margin = std::max(most_margin, edge_units(row, item));
            spans += item.span_units();
            int least = 1 << 20;
            for (int j : *set) {
                if (j == i) continue;
                int pitch = stack_pitch(stacks, i, j);
                if (pitch) {
                    least = std::min(least, pitch - 4);
                    if (i < j) ++joined;
                    continue;
                }
                auto spacing = pair_spacing(row, item, cell.items[j]);
                least = std::min(least, spacing.can_share && ends_can_meet(item, cell.items[j]) ? 0 : spacing.gap);
            }
            if (set->size() > 1) least_gap.push_back(least);
        }

        // The last item of the order has no gap to its right, so the
        // largest of the least gaps is left out.
        int bound = 2 * least_margin + spans;
        if (!least_gap.empty()) {
            for (int gap : least_gap) bound += gap;
            bound -= *std::max_element(least_gap.begin(), least_gap.end());
        }
        int overlap = 0;
        for (auto &stack : stacks)
            if (std::count(set->begin(), set->end(), stack.first) && std::count(set->begin(), set->end(), stack.second))
                overlap += 4 - stack.pitch;

        // ENDS
        // Two items that share a column each give up one end to it, and a
        // stack takes one end of each of its items. So no more neighbours can
        // share than half of the free ends that some other item could meet,
        // and every other neighbour keeps at least the least gap of the set.
        int free_ends = 0, least_apart = 1 << 20;
        for (int i : *set) {
            auto &item = cell.items[i];
            std::vector<std::string> taken;
            for (auto &stack : stacks)
                if ((stack.first == i || stack.second == i) &&
                    std::count(set->begin(), set->end(), stack.first == i ? stack.second : stack.first))
                    taken.push_back(stack.net);
            auto meets = [&](const std::string &net) {
                if (std::count(taken.begin(), taken.end(), net)) return false;
                for (int j : *set) {
                    if (j == i || !pair_spacing(row, item, cell.items[j]).can_share) continue;
                    auto &other = cell.items[j];
                    if (other.source == net || other.drain == net) return true;
                }
                return false;
            };
            int ends = 0;
            if (item.kind == ItemKind::mos && item.fingers % 2 == 0)
                ends = meets(item.source) || meets(item.drain) ? 2 : 0;
            else if (item.kind == ItemKind::mos)
                ends = meets(item.source) + meets(item.drain);
            free_ends += std::min(ends, 2 - static_cast<int>(taken.size()));
            for (int j : *set)
                if (j != i && !stack_pitch(stacks, i, j))
                    least_apart = std::min(least_apart, pair_spacing(row, item, cell.items[j]).gap);
        }
        int apart = static_cast<int>(set->size()) - 1 - joined - free_ends / 2;
        if (apart > 0 && least_apart < (1 << 20))
            bound = std::max(bound, 2 * least_margin + spans - overlap + apart * least_apart);

        // ROOMY WIDTH
        // Every item on its own Activ, grouped by band: the largest gap of a
        // band between its neighbours, and the largest gap between two bands
        // where the band changes.
        std::map<BandKind, std::vector<int>> by_band;
        int across = 0;
        for (int i : *set) {
            by_band[cell.items[i].band].push_back(i);
            for (int j : *set)
                if (cell.items[j].band != cell.items[i].band && !stack_pitch(stacks, i, j))
                    across = std::max(across, pair_spacing(row, cell.items[i], cell.items[j]).gap);
        }
        int roomy = 2 * most_margin + spans - overlap + (static_cast<int>(by_band.size()) - 1) * across;
        for (auto &[band, members] : by_band) {
            int inner = 0, stacked = 0;
            for (size_t a = 0; a < members.size(); ++a)
                for (size_t b = a + 1; b < members.size(); ++b) {
                    if (stack_pitch(stacks, members[a], members[b])) ++stacked;
                    else inner = std::max(inner, pair_spacing(row, cell.items[members[a]], cell.items[members[b]]).gap);
                }
            roomy += (static_cast<int>(members.size()) - 1 - stacked) * inner;
        }
        width.bound = std::max(width.bound, bound);
        width.roomy = std::max(width.roomy, roomy);
    }
    width.bound = std::max(width.bound, 2);
    width.roomy = std::max(width.roomy, width.bound);
    return width;
}

PlaceResult place_cell(const RowTemplate &row, const CellSpec &cell, int width_units,
                       const std::vector<Exclusion> &exclusions, const SolverLimits &limits, PlaceGoal goal) {
    seed_solvers(limits.seed);
    z3::context context;
    z3::solver model(context);
    z3::params params(context);
    params.set("rlimit", limits.rlimit);
    model.set(params);

    auto nets = cell_nets(cell);
    auto net_index = [&](const std::string &net) {
        return static_cast<int>(std::find(nets.begin(), nets.end(), net) - nets.begin());
    };
    const int count = static_cast<int>(cell.items.size());
    const auto stacks = find_stacks(row, cell);
    std::vector<bool> stack_net(nets.size(), false);
    for (auto &stack : stacks) stack_net[net_index(stack.net)] = true;

    std::vector<z3::expr> start, flip;
    for (int i = 0; i < count; ++i) {
        start.push_back(context.int_const(("start_" + cell.items[i].name).c_str()));
        flip.push_back(context.bool_const(("flip_" + cell.items[i].name).c_str()));
    }

    // SIDE MARGINS (Act.b across the cell side; island: NW.b1 and NW.c1)
    for (int i = 0; i < count; ++i) {
        auto &item = cell.items[i];
        int margin = edge_units(row, item);
        model.add(start[i] >= margin);
        model.add(start[i] + item.span_units() <= width_units - margin);
        if (item.kind == ItemKind::tie) model.add(!flip[i]);
    }

    // TERMINALS
    std::vector<std::vector<Terminal>> terminals(count);
    std::vector<z3::expr> first_net, last_net;
    for (int i = 0; i < count; ++i) {
        auto &item = cell.items[i];
        ItemPlace plain{0, false}, turned{0, true};
        auto a = item_columns(item, plain), b = item_columns(item, turned);
        int tracks = static_cast<int>(contact_tracks(row, item).size());
        for (size_t k = 0; k < a.size(); ++k) {
            int plain_net = net_index(a[k].net), turned_net = net_index(b[k].net);
            z3::expr net = plain_net == turned_net ? context.int_val(plain_net)
                                                   : z3::ite(flip[i], context.int_val(turned_net), context.int_val(plain_net));
            bool contacted = !a[k].gate && !stack_net[plain_net] && !stack_net[turned_net];
            terminals[i].push_back({start[i] + a[k].x, net, contacted ? tracks : 0, a[k].gate});
        }
        first_net.push_back(terminals[i].front().net);
        last_net.push_back(terminals[i].back().net);
    }

    // PAIRS
    for (int a = 0; a < count; ++a) {
        for (int b = a + 1; b < count; ++b) {
            auto &item_a = cell.items[a], &item_b = cell.items[b];
            bool same_band = item_a.band == item_b.band;
            bool both_mos = item_a.kind == ItemKind::mos && item_b.kind == ItemKind::mos;
            int gate_gap = gate_pitch(row, item_a.length, item_b.length);
            auto spacing = pair_spacing(row, item_a, item_b);

            // Gates of two bands share a column or keep Gat.b1 apart, because
            // poly runs only along gate columns, and two strips side by side
            // could not both reach the space between the bands. A thin and an
            // hv gate never share one, whose poly would be as long as the hv gate.
            bool may_share_column = item_a.thin == item_b.thin;
            if (!same_band && both_mos)
                for (auto &ga : terminals[a])
                    for (auto &gb : terminals[b]) {
                        if (!ga.gate || !gb.gate) continue;
                        if (may_share_column)
                            model.add(ga.column == gb.column || ga.column - gb.column >= gate_gap ||
                                      gb.column - ga.column >= gate_gap);
                        else
                            model.add(ga.column - gb.column >= gate_gap || gb.column - ga.column >= gate_gap);
                    }
            if (!spacing.constrained) continue;

            // A stack abuts in either order on its own net, with no contact.
            if (auto stack = find_stack(stacks, a, b)) {
                int pitch = stack->pitch, net = net_index(stack->net);
                auto joined = [&](int left, int right) {
                    return start[right] == start[left] + cell.items[left].span_units() - (4 - pitch) &&
                           last_net[left] == net && first_net[right] == net;
                };
                model.add(joined(a, b) || joined(b, a));
                continue;
            }

            auto apart = [&](int left, int right) {
                z3::expr clear = start[right] >= start[left] + cell.items[left].span_units() + spacing.gap;
                if (!spacing.can_share) return clear;
                z3::expr share = start[right] == start[left] + cell.items[left].span_units() &&
                                 last_net[left] == first_net[right];
                return clear || share;
            };
            model.add(apart(a, b) || apart(b, a));

            // Gate spacing of unrelated thick-oxide gates (Gat.b1)
            if (same_band && both_mos)
                for (auto &ga : terminals[a])
                    for (auto &gb : terminals[b])
                        if (ga.gate && gb.gate)
                            model.add(ga.column - gb.column >= gate_gap || gb.column - ga.column >= gate_gap);
        }
    }

    // RAIL DROPS OVER THE ISLAND AND THE HOLE
    // A VSS contact of an nMOS-band item that stands above them drops
    // straight to the rail, so no contact of another net below it may stand
    // within one column (M1.b).
    const int ground = net_index(cell.ground);
    for (int a = 0; a < count; ++a) {
        auto &upper = cell.items[a];
        if (upper.band != BandKind::nmos || (island_gap(row, upper) > 0 && !stands_above_hole(row, upper))) continue;
        for (int b = 0; b < count; ++b) {
            auto &below = cell.items[b];
            if (below.band != BandKind::island && below.band != BandKind::thin_nmos) continue;
            for (auto &drop : terminals[a])
                for (auto &other : terminals[b])
                    if (drop.tracks && other.tracks)
                        model.add(z3::implies(drop.net == ground && other.net != ground,
                                              drop.column - other.column >= 2 || other.column - drop.column >= 2));
        }
    }

    // THIN REGION (TGO.a to TGO.f)
    z3::expr hole_left = context.int_const("hole_left"), hole_right = context.int_const("hole_right");
    if (has_thin(cell))
        for (auto &rule : hole_rules(context, row, cell, width_units, start, hole_left, hole_right)) model.add(rule.holds);

    // ISLAND (NW.d1, NW.d and NW.f1 outside its interval)
    z3::expr island_left = context.int_const("island_left"), island_right = context.int_const("island_right");
    if (has_island(cell))
        for (auto &rule : island_rules(row, cell, start, island_left, island_right)) model.add(rule.holds);

    // TRACK CAPACITY
    // A net that crosses a column takes a Metal1 or a Metal2 node in it, and
    // a contact column fills its Metal1 tracks. Shared Activ columns of a
    // band count once. Metal2 is not counted where the VDDL pin or the
    // access of a signal pin may close it; each pin may stand at any column
    // that the router may give it, so the count refuses no placement that
    // the router could route.
    int free_tracks = static_cast<int>(routing_tracks(row, cell).size());
    int free_metal2 = static_cast<int>(metal2_tracks(row, cell).size());
    struct PinClosure {
        z3::expr column;
        std::vector<int> closed;   // Metal2 tracks closed at offsets -span to span
    };
    const int span = 2;
    std::vector<PinClosure> closures;
    auto fewest_closed = [&](const std::vector<int> &pad_tracks, bool vddl) {
        std::vector<int> fewest(2 * span + 1, free_metal2);
        for (int track : pad_tracks) {
            auto shapes = vddl ? std::vector<Rect>{vddl_pin(row, 0, track)} : pin_access(row, 0, track);
            auto blocked = metal2_blocked(row, cell, shapes, 0, span);
            for (int k = 0; k <= 2 * span; ++k) fewest[k] = std::min(fewest[k], static_cast<int>(blocked[k].size()));
        }
        return fewest;
    };
    auto even_column = [&](const std::string &name) {
        z3::expr half = context.int_const((name + "_half").c_str());
        model.add(2 * half >= 1 && 2 * half <= width_units - 1);
        return 2 * half;
    };
    const bool vddl_pin_here = has_island(cell) &&
                               std::count(cell.supplies.begin(), cell.supplies.end(), cell.island_power) > 0;
    if (vddl_pin_here) {
        auto pad_tracks = vddl_pad_tracks(row, cell);
        if (pad_tracks.empty()) throw SolveError(cell.name + ": no track of the island leaves room for the VDDL pin");
        z3::expr column = even_column("vddl_pin");
        z3::expr over = context.bool_val(false);
        for (int i = 0; i < count; ++i)
            if (cell.items[i].band == BandKind::island)
                over = over || (column >= start[i] && column <= start[i] + cell.items[i].span_units());
        model.add(over);
        closures.push_back({column, fewest_closed(pad_tracks, true)});
    }
    const auto signal_pads = pad_tracks(row, cell);
    const int reach = 2 * 2;   // the router's box round a net's terminals
    std::vector<std::string> signal_pins = cell.inputs;
    signal_pins.insert(signal_pins.end(), cell.outputs.begin(), cell.outputs.end());
    for (auto &pin : signal_pins) {
        int net = net_index(pin);
        if (net >= static_cast<int>(nets.size())) continue;
        z3::expr column = even_column("pin_" + pin);
        z3::expr above = context.bool_val(false), below = context.bool_val(false);
        for (int i = 0; i < count; ++i)
            for (auto &t : terminals[i]) {
                z3::expr is_net = t.net == net;
                above = above || (is_net && column >= t.column - reach);
                below = below || (is_net && column <= t.column + reach);
            }
        model.add(above && below);
        closures.push_back({column, fewest_closed(signal_pads, false)});
    }
    for (int x = 1; x < width_units; ++x) {
        z3::expr demand = context.int_val(0);
        for (size_t k = 2; k < nets.size(); ++k) {
            if (stack_net[k]) continue;
            z3::expr left = context.bool_val(false), right = context.bool_val(false), here = context.bool_val(false);
            for (int i = 0; i < count; ++i)
                for (auto &t : terminals[i]) {
                    z3::expr is_net = t.net == static_cast<int>(k);
                    left = left || (is_net && t.column < x);
                    right = right || (is_net && t.column > x);
                    if (t.tracks) here = here || (is_net && t.column == x);
                }
            demand = demand + z3::ite(left && right && !here, context.int_val(1), context.int_val(0));
        }
        for (BandKind band : {BandKind::nmos, BandKind::pmos, BandKind::island, BandKind::thin_nmos}) {
            if (band == BandKind::thin_nmos && !has_thin(cell)) continue;
            z3::expr filled = context.int_val(0);
            for (int i = 0; i < count; ++i) {
                if (cell.items[i].band != band) continue;
                for (auto &t : terminals[i])
                    if (t.tracks) filled = z3::ite(t.column == x && filled < t.tracks, context.int_val(t.tracks), filled);
            }
            demand = demand + filled;
        }
        // Two pins may close the same tracks, so only the most closed by one counts.
        z3::expr closed = context.int_val(0);
        for (auto &closure : closures)
            for (int offset = -span; offset <= span; ++offset) {
                int tracks_closed = closure.closed[offset + span];
                if (tracks_closed == 0) continue;
                closed = z3::ite(closure.column + offset == x && closed < tracks_closed, context.int_val(tracks_closed), closed);
            }
        model.add(demand <= free_tracks + free_metal2 - closed);
    }

    // EXCLUDED CAUSES
    for (auto &exclusion : exclusions) {
        if (exclusion.width_units != width_units) continue;
        z3::expr same = context.bool_val(true);
        for (auto &[index, place] : exclusion.fixed)
            same = same && start[index] == place.start && flip[index] == context.bool_val(place.flipped);
        model.add(!same);
    }

    PlaceResult result;
    auto read = [&](const z3::model &solution) {
        result.status = PlaceStatus::placed;
        result.placement.width_units = width_units;
        result.placement.items.clear();
        for (int i = 0; i < count; ++i) {
            ItemPlace place;
            place.start = solution.eval(start[i], true).get_numeral_int();
            place.flipped = solution.eval(flip[i], true).is_true();
            result.placement.items.push_back(place);
        }
        if (has_thin(cell)) {
            Hole found{solution.eval(hole_left, true).get_numeral_int64(), solution.eval(hole_right, true).get_numeral_int64()};
            result.placement.hole = tight_hole(row, cell, result.placement, found);
        }
    };
    // The guess is tried first, under assumptions. An item that the unsat
    // core names is moved one column further in the next guess, and the
    // model alone is checked once the guesses are spent.
    auto left_of = [&](double cap, double since) {
        double used = rlimit_count(model.statistics());
        return std::min(cap - (used - since), static_cast<double>(limits.rlimit) - used);
    };
    auto check_within = [&](double cap, double since, const z3::expr_vector &assumed) {
        double left = left_of(cap, since);
        if (left < 1) return z3::unknown;
        z3::params budget(context);
        budget.set("rlimit", static_cast<unsigned>(left));
        model.set(budget);
        return model.check(assumed);
    };
    const z3::expr_vector none(context);
    std::vector<int> delay(count, 0);
    auto verdict = z3::unsat;
    for (int guess_count = 0; guess_count < 4 * count && verdict == z3::unsat; ++guess_count) {
        auto seed = seed_placement(row, cell, stacks, delay);
        z3::expr_vector guess(context);
        for (int i = 0; i < count; ++i) {
            z3::expr at = context.bool_const(("seed_" + std::to_string(guess_count) + "_" + cell.items[i].name).c_str());
            model.add(z3::implies(at, start[i] == seed[i].start && flip[i] == context.bool_val(seed[i].flipped)));
            guess.push_back(at);
        }
        verdict = check_within(limits.rlimit, 0, guess);
        if (verdict != z3::unsat) break;
        auto core = model.unsat_core();
        int latest = -1;
        for (unsigned k = 0; k < core.size(); ++k)
            for (int i = 0; i < count; ++i)
                if (z3::eq(core[k], guess[i])) latest = std::max(latest, i);
        if (latest < 0) break;
        ++delay[latest];
    }
    if (verdict == z3::unsat) verdict = check_within(limits.rlimit, 0, none);
    result.rlimit_used = rlimit_count(model.statistics());
    if (verdict == z3::unsat) return result;
    if (verdict == z3::unknown)
        throw LimitReached("placement of " + cell.name + " ended on the resource limit of " +
                               std::to_string(limits.rlimit) + " rlimit units at " + std::to_string(width_units) + " columns",
                           result.rlimit_used);
    auto first = model.get_model();
    read(first);
    if (goal == PlaceGoal::any) return result;

    // WIRE LENGTH
    // Each net spans from its leftmost to its rightmost terminal. The bound
    // is tightened until no shorter placement exists or the count is spent,
    // and the shortest placement found is kept either way.
    z3::expr length = context.int_val(0);
    for (size_t k = 0; k < nets.size(); ++k) {
        if (stack_net[k]) continue;
        z3::expr low = context.int_const(("low_" + nets[k]).c_str());
        z3::expr high = context.int_const(("high_" + nets[k]).c_str());
        for (int i = 0; i < count; ++i)
            for (auto &t : terminals[i])
                model.add(z3::implies(t.net == static_cast<int>(k), low <= t.column && high >= t.column));
        model.add(low <= high);
        length = length + (high - low);
    }
    const double spent = result.rlimit_used;
    // The length of the first placement, from its terminals.
    int best = 0;
    for (size_t k = 0; k < nets.size(); ++k) {
        if (stack_net[k]) continue;
        int low = 1 << 20, high = -1;
        for (int i = 0; i < count; ++i)
            for (auto &t : terminals[i]) {
                if (first.eval(t.net, true).get_numeral_int() != static_cast<int>(k)) continue;
                int column = first.eval(t.column, true).get_numeral_int();
                low = std::min(low, column);
                high = std::max(high, column);
            }
        if (high >= low) best += high - low;
    }
    for (;;) {
        model.add(length < best);
        if (check_within(limits.shorten_rlimit, spent, none) != z3::sat) break;
        read(model.get_model());
        best = model.get_model().eval(length, true).get_numeral_int();
    }
    result.rlimit_used = rlimit_count(model.statistics());
    return result;
}

std::vector<std::string> region_refusals(const RowTemplate &row, const CellSpec &cell, const Placement &placement) {
    std::vector<std::string> refusals;
    z3::context context;
    std::vector<z3::expr> start;
    for (auto &place : placement.items) start.push_back(context.int_val(place.start));
    std::vector<RegionRule> rules;
    if (has_thin(cell) || !placement.hole.empty())
        rules = hole_rules(context, row, cell, placement.width_units, start,
                           context.int_val(static_cast<int64_t>(placement.hole.left)),
                           context.int_val(static_cast<int64_t>(placement.hole.right)));
    if (has_island(cell)) {
        int left = 1 << 20, right = -1;
        for (size_t i = 0; i < cell.items.size(); ++i) {
            if (cell.items[i].band != BandKind::island) continue;
            left = std::min(left, placement.items[i].start);
            right = std::max(right, placement.items[i].start + cell.items[i].span_units());
        }
        auto island = island_rules(row, cell, start, context.int_val(left), context.int_val(right));
        rules.insert(rules.end(), island.begin(), island.end());
    }
    for (auto &rule : rules) {
        if (rule.holds.simplify().is_true()) continue;
        std::string who = rule.item < 0 ? std::string("the ThickGateOx hole") : cell.items[rule.item].name;
        refusals.push_back(who + " breaks " + rule.rule);
    }
    return refusals;
}

}  // namespace ovs
