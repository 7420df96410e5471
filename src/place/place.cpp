#include "place/place.h"

#include <algorithm>
#include <map>

#include <z3++.h>

#include "geometry/geometry.h"

namespace ovs {

namespace {

bool lower_half(BandKind band) { return band != BandKind::pmos; }

struct Terminal {
    z3::expr column;
    z3::expr net;     // net index
    int tracks;       // contact tracks it fills, 0 for a gate
};

}  // namespace

PlaceResult place_cell(const RowTemplate &row, const CellSpec &cell, int width_units,
                       const std::vector<Exclusion> &exclusions, const SolverLimits &limits) {
    seed_solvers(limits.seed);
    z3::context context;
    z3::optimize model(context);
    z3::params params(context);
    params.set("rlimit", limits.rlimit);
    model.set(params);

    auto nets = cell_nets(cell);
    auto net_index = [&](const std::string &net) {
        return static_cast<int>(std::find(nets.begin(), nets.end(), net) - nets.begin());
    };
    const int count = static_cast<int>(cell.items.size());

    std::vector<z3::expr> start, flip;
    for (int i = 0; i < count; ++i) {
        start.push_back(context.int_const(("start_" + cell.items[i].name).c_str()));
        flip.push_back(context.bool_const(("flip_" + cell.items[i].name).c_str()));
    }

    // SIDE MARGINS (Act.b across the cell side; island: NW.b1 and NW.c1)
    for (int i = 0; i < count; ++i) {
        auto &item = cell.items[i];
        int margin = edge_units(row, item.band);
        model.add(start[i] >= margin);
        model.add(start[i] + item.span_units() <= width_units - margin);
        if (item.kind == ItemKind::tie) model.add(!flip[i]);
    }

    // TERMINALS
    std::vector<std::vector<Terminal>> terminals(count);
    for (int i = 0; i < count; ++i) {
        auto &item = cell.items[i];
        ItemPlace plain{0, false}, turned{0, true};
        auto a = item_columns(item, plain), b = item_columns(item, turned);
        int tracks = static_cast<int>(contact_tracks(row, item).size());
        for (size_t k = 0; k < a.size(); ++k) {
            z3::expr net = a[k].net == b[k].net ? context.int_val(net_index(a[k].net))
                                                 : z3::ite(flip[i], context.int_val(net_index(b[k].net)),
                                                           context.int_val(net_index(a[k].net)));
            terminals[i].push_back({start[i] + a[k].x, net, a[k].gate ? 0 : tracks});
        }
    }
    auto first_activ = [&](int i) { return terminals[i].front().net; };
    auto last_activ = [&](int i) { return terminals[i].back().net; };

    // PAIRS IN ONE BAND
    for (int a = 0; a < count; ++a) {
        for (int b = a + 1; b < count; ++b) {
            auto &item_a = cell.items[a], &item_b = cell.items[b];
            bool same_band = item_a.band == item_b.band;
            bool shared_x = same_band || (lower_half(item_a.band) && lower_half(item_b.band));
            bool both_mos = item_a.kind == ItemKind::mos && item_b.kind == ItemKind::mos;
            int gate_gap = static_cast<int>(ceil_div(item_a.length / 2 + item_b.length / 2 + row.hv_poly_space, row.unit));

            // Gates of two bands share a column or keep Gat.b1 apart, because
            // poly runs only along gate columns, and two strips side by side
            // could not both reach the space between the bands.
            if (!same_band && both_mos)
                for (auto &ga : terminals[a])
                    for (auto &gb : terminals[b])
                        if (ga.tracks == 0 && gb.tracks == 0)
                            model.add(ga.column == gb.column || ga.column - gb.column >= gate_gap ||
                                      gb.column - ga.column >= gate_gap);
            if (!shared_x) continue;

            // Activ spacing (Act.b), or NW.c1 with NW.d1 between island and nMOS.
            int gap = row.activ_units;
            if (same_band && item_a.p_type != item_b.p_type) {
                // P+ against N+ keeps the pSD drawn round the P+ Activ, and
                // pSD.d or pSD.d1 from there to the N+ Activ.
                auto &p_item = item_a.p_type ? item_a : item_b;
                Coord implant = 2 * row.contact_reach + psd_grow(row, p_item.band, p_item.kind == ItemKind::tie) +
                                psd_space_n(row, p_item.band);
                gap = std::max(gap, static_cast<int>(ceil_div(implant, row.unit)));
            }
            if (!same_band) {
                // An nMOS-band Activ that stays NW.d1 (NW.f1 for a tie) above
                // the island NWell needs no room beside it.
                auto &upper = item_a.band == BandKind::nmos ? item_a : item_b;
                Coord space = upper.p_type ? row.nwell_space_tie : row.nwell_space_n;
                if (activ_span(row, upper).first >= row.island_high + space) continue;
                Coord island_enclosure = row.island.low - row.island_low;
                gap = static_cast<int>(ceil_div(island_enclosure + space + 2 * row.contact_reach, row.unit));
            }
            auto apart = [&](int left, int right) {
                z3::expr clear = start[right] >= start[left] + cell.items[left].span_units() + gap;
                auto &l = cell.items[left], &r = cell.items[right];
                bool can_share = same_band && l.kind == ItemKind::mos && r.kind == ItemKind::mos &&
                                 l.p_type == r.p_type && l.finger_width == r.finger_width;
                if (!can_share) return clear;
                z3::expr share = start[right] == start[left] + l.span_units() && last_activ(left) == first_activ(right);
                return clear || share;
            };
            model.add(apart(a, b) || apart(b, a));

            // Gate spacing of unrelated thick-oxide gates (Gat.b1).
            if (same_band && both_mos)
                for (auto &ga : terminals[a])
                    for (auto &gb : terminals[b])
                        if (ga.tracks == 0 && gb.tracks == 0)
                            model.add(ga.column - gb.column >= gate_gap || gb.column - ga.column >= gate_gap);
        }
    }

    // TRACK CAPACITY
    // A net that crosses a column takes a Metal1 node in it, and nodes of
    // different nets keep one free track between them (M1.b on node pads).
    int free_tracks = static_cast<int>(routing_tracks(row, cell).size());
    for (int x = 1; x < width_units; ++x) {
        z3::expr demand = context.int_val(0);
        for (size_t k = 2; k < nets.size(); ++k) {
            z3::expr left = context.bool_val(false), right = context.bool_val(false), here = context.bool_val(false);
            for (int i = 0; i < count; ++i)
                for (auto &t : terminals[i]) {
                    z3::expr is_net = t.net == static_cast<int>(k);
                    left = left || (is_net && t.column < x);
                    right = right || (is_net && t.column > x);
                    if (t.tracks) here = here || (is_net && t.column == x);
                }
            demand = demand + z3::ite(left && right && !here, context.int_val(2), context.int_val(0));
        }
        for (int i = 0; i < count; ++i)
            for (auto &t : terminals[i])
                if (t.tracks) demand = demand + z3::ite(t.column == x, context.int_val(t.tracks + 1), context.int_val(0));
        model.add(demand <= free_tracks + 1);
    }

    // EXCLUDED CAUSES
    for (auto &exclusion : exclusions) {
        if (exclusion.width_units != width_units) continue;
        z3::expr same = context.bool_val(true);
        for (auto &[index, place] : exclusion.fixed)
            same = same && start[index] == place.start && flip[index] == context.bool_val(place.flipped);
        model.add(!same);
    }

    // WIRE LENGTH
    z3::expr length = context.int_val(0);
    for (size_t k = 0; k < nets.size(); ++k) {
        z3::expr low = context.int_const(("low_" + nets[k]).c_str());
        z3::expr high = context.int_const(("high_" + nets[k]).c_str());
        for (int i = 0; i < count; ++i)
            for (auto &t : terminals[i])
                model.add(z3::implies(t.net == static_cast<int>(k), low <= t.column && high >= t.column));
        model.add(low <= high);
        length = length + (high - low);
    }
    model.minimize(length);

    PlaceResult result;
    auto verdict = model.check();
    result.rlimit_used = rlimit_count(model.statistics());
    switch (verdict) {
    case z3::unsat:
        return result;
    case z3::unknown:
        throw SolveError("placement of " + cell.name + " ended on the resource limit of " +
                         std::to_string(limits.rlimit) + " rlimit units at " + std::to_string(width_units) + " columns");
    case z3::sat:
        break;
    }
    auto solution = model.get_model();
    result.status = PlaceStatus::placed;
    result.placement.width_units = width_units;
    for (int i = 0; i < count; ++i) {
        ItemPlace place;
        place.start = solution.eval(start[i], true).get_numeral_int();
        place.flipped = solution.eval(flip[i], true).is_true();
        result.placement.items.push_back(place);
    }
    return result;
}

}  // namespace ovs
