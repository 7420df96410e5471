#include "geometry/geometry.h"

#include <algorithm>
#include <cstdlib>
#include <map>

namespace ovs {

bool closer_than(const Rect &a, const Rect &b, Coord space) {
    Coord dx = std::max<Coord>(0, std::max(a.x0 - b.x1, b.x0 - a.x1));
    Coord dy = std::max<Coord>(0, std::max(a.y0 - b.y1, b.y0 - a.y1));
    if (a.overlaps(b)) return true;
    if (dx == 0 && dy == 0) return true;
    return dx * dx + dy * dy < space * space;
}

namespace {

const Band &band_of(const RowTemplate &row, BandKind band) {
    switch (band) {
    case BandKind::nmos: return row.nmos;
    case BandKind::pmos: return row.pmos;
    case BandKind::thin_nmos: return row.thin_nmos;
    default: return row.island;
    }
}

std::vector<int> tracks_inside(const RowTemplate &row, Coord low, Coord high) {
    std::vector<int> tracks;
    for (int track = 0; track <= row.tracks; ++track) {
        Coord y = row.track_y(track);
        if (y - row.contact_reach >= low && y + row.contact_reach <= high) tracks.push_back(track);
    }
    return tracks;
}

}  // namespace

std::vector<Column> item_columns(const Item &item, const ItemPlace &place) {
    std::vector<Column> columns;
    if (item.kind == ItemKind::tie) {
        for (int k = 0; k < item.fingers; ++k) columns.push_back({place.start + 2 * k, item.tie_net, false, k});
        return columns;
    }
    const int pitch = 2 * item.gate_units;
    for (int finger = 0; finger <= item.fingers; ++finger) {
        bool source_side = (finger % 2 == 0) != place.flipped;
        columns.push_back({place.start + pitch * finger, source_side ? item.source : item.drain, false, finger});
        if (finger < item.fingers)
            columns.push_back({place.start + pitch * finger + item.gate_units, item.gate, true, finger});
    }
    return columns;
}

int edge_units(const RowTemplate &row, const Item &item) {
    Coord reach = row.edge_units * row.unit;
    // Island NWell keeps half of NW.b1 from the side and encloses Activ by NW.c1.
    if (item.band == BandKind::island)
        reach = std::max(reach, row.island_side + (row.island.low - row.island_low) + row.contact_reach);
    // The hole keeps its distance from the side, and thin Activ TGO.b from the hole edge.
    if (item.thin) reach = std::max(reach, row.hole_side + row.thin_activ_space + row.contact_reach);
    return static_cast<int>(ceil_div(reach, row.unit));
}

bool stands_above_hole(const RowTemplate &row, const Item &item) {
    if (item.thin || item.band == BandKind::pmos) return false;
    Coord clear = item.kind == ItemKind::tie ? row.thick_activ_enclosure : row.thick_gate_enclosure;
    return activ_span(row, item).first >= row.hole_high + clear;
}

bool fits_in_hole(const RowTemplate &row, const Item &item) {
    if (item.kind != ItemKind::tie || item.band == BandKind::pmos) return false;
    auto [low, high] = activ_span(row, item);
    return low >= row.hole_low + row.thin_activ_space && high <= row.hole_high - row.thin_activ_space;
}

int gate_pitch(const RowTemplate &row, Coord length_a, Coord length_b) {
    return static_cast<int>(ceil_div(length_a / 2 + length_b / 2 + row.hv_poly_space, row.unit));
}

int island_gap(const RowTemplate &row, const Item &item) {
    if (item.band == BandKind::island || item.band == BandKind::pmos) return 0;
    Coord space = item.p_type ? row.nwell_space_tie : item.thin ? row.nwell_space_thin : row.nwell_space_n;
    if (activ_span(row, item).first >= row.island_high + space) return 0;
    Coord island_enclosure = row.island.low - row.island_low;
    return static_cast<int>(ceil_div(island_enclosure + space + 2 * row.contact_reach, row.unit));
}

const char *island_rule(const Item &item) { return item.p_type ? "NW.f1" : item.thin ? "NW.d" : "NW.d1"; }

PairSpacing pair_spacing(const RowTemplate &row, const Item &a, const Item &b) {
    PairSpacing spacing;
    bool same_band = a.band == b.band;
    bool lower_half = a.band != BandKind::pmos && b.band != BandKind::pmos;
    if (!same_band && !lower_half) return spacing;

    // Activ spacing (Act.b)
    spacing.gap = row.activ_units;
    if (same_band) {
        spacing.constrained = true;
        if (a.p_type != b.p_type) {
            // P+ against N+ keeps the pSD drawn round the P+ Activ, and pSD.d
            // or pSD.d1 from there to the N+ Activ.
            auto &p_item = a.p_type ? a : b;
            Coord implant = 2 * row.contact_reach + psd_grow(row, p_item.band, p_item.kind == ItemKind::tie) +
                            psd_space_n(row, p_item.band);
            spacing.gap = std::max(spacing.gap, static_cast<int>(ceil_div(implant, row.unit)));
        }
    } else {
        // Two bands of the lower half hold Act.b where their Activ overlap in y.
        auto [a_low, a_high] = activ_span(row, a);
        auto [b_low, b_high] = activ_span(row, b);
        if (a_low < b_high + row.activ_space && b_low < a_high + row.activ_space) spacing.constrained = true;
    }

    // An nMOS whose Activ stays NW.d1 (NW.d where thin, NW.f1 for a tie)
    // above the island NWell needs no room beside it; any other keeps NW.c1
    // and that space between the two Activ.
    bool island_pair = (a.band == BandKind::island) != (b.band == BandKind::island);
    if (!same_band && island_pair) {
        int gap = island_gap(row, a.band == BandKind::island ? b : a);
        if (gap > 0) {
            spacing.constrained = true;
            spacing.gap = std::max(spacing.gap, gap);
        }
    }

    // A thin and an hv transistor of the lower half stand on two sides of
    // the hole edge (TGO.b inside, TGO.a outside), unless the hv one stands above.
    bool both_mos = a.kind == ItemKind::mos && b.kind == ItemKind::mos;
    if (lower_half && both_mos && a.thin != b.thin) {
        auto &thick = a.thin ? b : a;
        if (!stands_above_hole(row, thick)) {
            spacing.constrained = true;
            spacing.gap = std::max(spacing.gap, row.hole_units);
        }
    }
    spacing.can_share = same_band && both_mos && a.p_type == b.p_type && a.thin == b.thin &&
                        a.finger_width == b.finger_width;
    return spacing;
}

std::vector<Stack> find_stacks(const RowTemplate &row, const CellSpec &cell) {
    std::vector<Stack> stacks;
    for (auto &net : cell_nets(cell)) {
        if (std::count(cell.ports.begin(), cell.ports.end(), net) || net == cell.power || net == cell.ground ||
            net == cell.island_power)
            continue;
        std::vector<int> owners;
        bool other_use = false;
        for (size_t i = 0; i < cell.items.size(); ++i) {
            auto &item = cell.items[i];
            if (item.kind == ItemKind::tie) {
                other_use = other_use || item.tie_net == net;
                continue;
            }
            auto columns = item_columns(item, ItemPlace{});
            int uses = 0;
            for (size_t k = 0; k < columns.size(); ++k) {
                if (columns[k].net != net) continue;
                bool end = k == 0 || k + 1 == columns.size();
                if (columns[k].gate || !end) other_use = true;
                ++uses;
            }
            if (uses > 1) other_use = true;
            if (uses) owners.push_back(static_cast<int>(i));
        }
        if (other_use || owners.size() != 2) continue;
        auto &a = cell.items[owners[0]], &b = cell.items[owners[1]];
        if (a.band != b.band || a.p_type != b.p_type || a.thin != b.thin || a.finger_width != b.finger_width) continue;
        int pitch = gate_pitch(row, a.length, b.length);
        if (pitch > 4) continue;
        stacks.push_back({net, owners[0], owners[1], pitch});
    }
    return stacks;
}

Coord psd_grow(const RowTemplate &row, BandKind band, bool tie) {
    if (band == BandKind::nmos || tie) return row.psd_tie_enclosure;
    return row.pmos.low - row.psd_low;
}

Coord psd_space_n(const RowTemplate &row, BandKind band) {
    return band == BandKind::nmos ? row.psd_space_pwell : row.psd_space_nwell;
}

CellSpec with_tie_columns(const RowTemplate &row, CellSpec cell) {
    for (auto &item : cell.items) {
        if (item.kind != ItemKind::tie || item.fingers > 0) continue;
        Coord width = ceil_div(row.activ_area, item.finger_width);
        item.fingers = 1 + static_cast<int>(std::max<Coord>(0, ceil_div(width - 2 * row.contact_reach, 2 * row.unit)));
    }
    return cell;
}

CellSpec with_gate_columns(const RowTemplate &row, CellSpec cell) {
    for (auto &item : cell.items) {
        if (item.kind != ItemKind::mos) continue;
        Coord reach = item.length - item.length / 2 + row.contact_poly_space + row.contact / 2;
        item.gate_units = std::max(2, static_cast<int>(ceil_div(reach, row.unit)));
    }
    return cell;
}

std::pair<Coord, Coord> activ_span(const RowTemplate &row, const Item &item) {
    const Band &band = band_of(row, item.band);
    Coord height = item.finger_width;
    if (height < 2 * row.contact_reach)
        throw SolveError(item.name + " is narrower than a contacted Activ");
    Coord low, high;
    if (band.channel_above) {
        high = band.high;
        low = high - height;
        if (tracks_inside(row, low, high).empty()) {
            int track = static_cast<int>((band.high - row.contact_reach) / row.track_pitch);
            high = row.track_y(track) + row.contact_reach;
            low = high - height;
        }
    } else {
        low = band.low;
        high = low + height;
        if (tracks_inside(row, low, high).empty()) {
            int track = static_cast<int>(ceil_div(band.low + row.contact_reach, row.track_pitch));
            low = row.track_y(track) - row.contact_reach;
            high = low + height;
        }
    }
    if (low < band.low || high > band.high)
        throw SolveError(item.name + " finger of " + std::to_string(height) + " nm does not fit the " + band.name +
                         " band; give it more fingers");
    return {low, high};
}

std::vector<int> contact_tracks(const RowTemplate &row, const Item &item) {
    auto [low, high] = activ_span(row, item);
    return tracks_inside(row, low, high);
}

std::vector<int> routing_tracks(const RowTemplate &row, const CellSpec &cell) {
    std::vector<int> tracks;
    for (int track = 1; track < row.tracks; ++track) {
        Coord y = row.track_y(track);
        Rect wire{0, y - row.wire_half, row.unit, y + row.wire_half};
        Rect ground{0, -row.rail_half, row.unit, row.rail_half};
        Rect power{0, row.height - row.rail_half, row.unit, row.height + row.rail_half};
        if (closer_than(wire, ground, row.metal_space) || closer_than(wire, power, row.metal_space)) continue;
        if (std::count(cell.reserved_tracks.begin(), cell.reserved_tracks.end(), track)) continue;
        tracks.push_back(track);
    }
    return tracks;
}

std::vector<int> pad_tracks(const RowTemplate &row, const CellSpec &cell) {
    std::vector<int> tracks;
    for (int track : routing_tracks(row, cell)) {
        Coord y = row.track_y(track);
        Rect pad{0, y - row.pin_half_y, 2 * row.pin_half_x, y + row.pin_half_y};
        Rect ground{pad.x0, -row.rail_half, pad.x1, row.rail_half};
        Rect power{pad.x0, row.height - row.rail_half, pad.x1, row.height + row.rail_half};
        if (!closer_than(pad, ground, row.metal_space) && !closer_than(pad, power, row.metal_space)) tracks.push_back(track);
    }
    return tracks;
}

std::vector<int> metal2_tracks(const RowTemplate &row, const CellSpec &cell) {
    std::vector<int> tracks;
    for (int track = 1; track < row.tracks; ++track) {
        Coord y = row.track_y(track);
        if (y - row.metal2_half < row.metal2_edge || y + row.metal2_half > row.height - row.metal2_edge) continue;
        if (std::count(cell.reserved_tracks.begin(), cell.reserved_tracks.end(), track)) continue;
        tracks.push_back(track);
    }
    return tracks;
}

Rect metal2_shape(const RowTemplate &row, bool via, int column, int track) {
    Coord x = row.column_x(column), y = row.track_y(track);
    Coord half_x = via ? row.metal2_cap : row.metal2_half;
    return {x - half_x, y - row.metal2_half, x + half_x, y + row.metal2_half};
}

bool metal2_inside(const RowTemplate &row, int width_units, bool via, int column, int track) {
    Rect shape = metal2_shape(row, via, column, track);
    return shape.x0 >= row.metal2_side && shape.x1 <= width_units * row.unit - row.metal2_side;
}

Rect vddl_pin(const RowTemplate &row, int column, int track) {
    Coord x = row.column_x(column), y = row.track_y(track);
    Coord low = std::min(y - row.metal2_cap, row.mid_height() - row.strap_reach);
    Coord high = std::max(y + row.metal2_cap, row.mid_height() + row.strap_reach);
    return {x - row.metal2_half, low, x + row.metal2_half, high};
}

std::vector<int> vddl_pad_tracks(const RowTemplate &row, const CellSpec &cell) {
    std::vector<int> tracks;
    for (auto &item : cell.items) {
        if (item.band != BandKind::island) continue;
        for (int track : contact_tracks(row, item)) {
            Rect pin = vddl_pin(row, 0, track);
            if (pin.y0 < row.metal2_edge || pin.y1 > row.height - row.metal2_edge) continue;
            if (!std::count(tracks.begin(), tracks.end(), track)) tracks.push_back(track);
        }
    }
    std::sort(tracks.begin(), tracks.end());
    return tracks;
}

std::vector<Rect> pin_access(const RowTemplate &row, int column, int track) {
    Coord x = row.column_x(column), y = row.track_y(track);
    Coord low = row.track_y(track - row.access_tracks), high = row.track_y(track + row.access_tracks);
    return {{x - row.metal2_cap, y - row.metal2_cap, x + row.metal2_cap, y + row.metal2_cap},
            {x - row.metal2_half, low - row.metal2_half, x + row.metal2_half, high + row.metal2_half}};
}

std::vector<std::vector<int>> metal2_blocked(const RowTemplate &row, const CellSpec &cell, const std::vector<Rect> &shapes,
                                             int column, int span) {
    std::vector<std::vector<int>> blocked(2 * span + 1);
    for (int offset = -span; offset <= span; ++offset)
        for (int track : metal2_tracks(row, cell)) {
            Rect wire = metal2_shape(row, false, column + offset, track);
            for (auto &shape : shapes)
                if (closer_than(wire, shape, row.metal2_space)) {
                    blocked[offset + span].push_back(track);
                    break;
                }
        }
    return blocked;
}

Geometry realise(const RowTemplate &row, const CellSpec &cell, const Placement &placement) {
    Geometry geometry;
    geometry.width_units = placement.width_units;
    geometry.hole = placement.hole;
    std::map<int, size_t> column_owner;  // shared Activ columns appear once

    // STACKS
    // The two Activ of a stack meet half way between its gates.
    std::map<std::pair<int, std::string>, Coord> stack_edge;  // item and net -> Activ edge
    for (auto &stack : find_stacks(row, cell)) {
        auto column_of = [&](int i) {
            for (auto &column : item_columns(cell.items[i], placement.items[i]))
                if (!column.gate && column.net == stack.net) return column.x;
            throw SolveError("stack net " + stack.net + " is not on " + cell.items[i].name);
        };
        int a = column_of(stack.first), b = column_of(stack.second);
        if (std::abs(a - b) != 4 - stack.pitch)
            throw SolveError(cell.items[stack.first].name + " and " + cell.items[stack.second].name +
                             " are not stacked on " + stack.net);
        Coord edge = (a + b) * row.unit / 2;
        stack_edge[{stack.first, stack.net}] = edge;
        stack_edge[{stack.second, stack.net}] = edge;
    }

    for (size_t i = 0; i < cell.items.size(); ++i) {
        auto &item = cell.items[i];
        auto [low, high] = activ_span(row, item);
        auto columns = item_columns(item, placement.items[i]);
        int first = columns.front().x, last = columns.back().x;
        ActivShape activ;
        activ.rect = {row.column_x(first) - row.contact_reach, low, row.column_x(last) + row.contact_reach, high};
        auto left = stack_edge.find({static_cast<int>(i), columns.front().net});
        auto right = stack_edge.find({static_cast<int>(i), columns.back().net});
        if (left != stack_edge.end()) activ.rect.x0 = left->second;
        if (right != stack_edge.end()) activ.rect.x1 = right->second;
        activ.item = static_cast<int>(i);
        activ.p_type = item.p_type;
        activ.tie = item.kind == ItemKind::tie;
        activ.band = item.band;
        Coord area = (activ.rect.x1 - activ.rect.x0) * (activ.rect.y1 - activ.rect.y0);
        if (area < row.activ_area)
            throw SolveError(item.name + " Activ is under the Act.d area; give it more " +
                             (activ.tie ? std::string("columns") : std::string("width")));
        geometry.activ.push_back(activ);

        auto tracks = tracks_inside(row, low, high);
        for (auto &column : columns) {
            if (column.gate) {
                Coord x = row.column_x(column.x);
                Gate gate;
                gate.column = column.x;
                gate.net = column.net;
                gate.channel = {x - item.length / 2, low, x + item.length / 2, high};
                gate.poly = {x - item.length / 2, low - row.endcap, x + item.length / 2, high + row.endcap};
                gate.item = static_cast<int>(i);
                geometry.gates.push_back(gate);
                continue;
            }
            if (stack_edge.count({static_cast<int>(i), column.net})) continue;
            int key = column.x * 8 + static_cast<int>(item.band);
            auto found = column_owner.find(key);
            if (found != column_owner.end()) {
                auto &shared = geometry.contacts[found->second];
                if (shared.net != column.net) throw SolveError("shared Activ column of " + item.name + " joins two nets");
                continue;
            }
            column_owner[key] = geometry.contacts.size();
            geometry.contacts.push_back({column.x, column.net, tracks, static_cast<int>(i)});
        }
    }
    return geometry;
}

}  // namespace ovs
