#include "emit/layout.h"

#include <algorithm>

namespace ovs {

namespace {

void add(CellLayout &layout, Layer layer, Rect rect, const std::string &net = "") {
    layout.shapes.push_back({layer, rect, net});
}

bool same_layer(const Layer &a, const Layer &b) { return a.number == b.number && a.datatype == b.datatype; }

// Joins shapes of one layer and net while two of them make one rectangle,
// so that the GDS and the LEF hold few, whole rectangles.
void merge_shapes(CellLayout &layout, Layer layer) {
    std::vector<Shape> kept, pieces;
    for (auto &shape : layout.shapes) (same_layer(shape.layer, layer) ? pieces : kept).push_back(shape);
    bool merged = true;
    while (merged) {
        merged = false;
        for (size_t a = 0; a < pieces.size() && !merged; ++a)
            for (size_t b = a + 1; b < pieces.size() && !merged; ++b) {
                if (pieces[a].net != pieces[b].net) continue;
                Rect &p = pieces[a].rect, &q = pieces[b].rect;
                bool column = p.x0 == q.x0 && p.x1 == q.x1 && p.y0 <= q.y1 && q.y0 <= p.y1;
                bool row = p.y0 == q.y0 && p.y1 == q.y1 && p.x0 <= q.x1 && q.x0 <= p.x1;
                bool inside = (q.x0 >= p.x0 && q.x1 <= p.x1 && q.y0 >= p.y0 && q.y1 <= p.y1) ||
                              (p.x0 >= q.x0 && p.x1 <= q.x1 && p.y0 >= q.y0 && p.y1 <= q.y1);
                if (!column && !row && !inside) continue;
                p = {std::min(p.x0, q.x0), std::min(p.y0, q.y0), std::max(p.x1, q.x1), std::max(p.y1, q.y1)};
                pieces.erase(pieces.begin() + static_cast<long>(b));
                merged = true;
            }
    }
    kept.insert(kept.end(), pieces.begin(), pieces.end());
    layout.shapes = kept;
}

}  // namespace

CellLayout build_layout(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry, const Routing &routing) {
    CellLayout layout;
    layout.name = cell.name;
    bool ties_only = std::all_of(cell.items.begin(), cell.items.end(), [](const Item &item) { return item.kind == ItemKind::tie; });
    if (ties_only) layout.macro_class = "CORE WELLTAP";
    layout.width = geometry.width_units * row.unit;
    layout.height = row.height;
    const Coord width = layout.width, height = layout.height;
    const auto &nets = routing.nets;

    // OUTLINE, WELLS, OXIDE
    add(layout, layers::boundary, {0, 0, width, height});
    // The thin region is a hole in the ThickGateOx, drawn as four pieces round it.
    Rect oxide = Rect{0, 0, width, height}.grown(row.tgo_margin);
    const Hole &hole = geometry.hole;
    if (hole.empty()) {
        add(layout, layers::thick_gate_ox, oxide);
    } else {
        add(layout, layers::thick_gate_ox, {oxide.x0, oxide.y0, hole.left, oxide.y1});
        add(layout, layers::thick_gate_ox, {hole.right, oxide.y0, oxide.x1, oxide.y1});
        add(layout, layers::thick_gate_ox, {hole.left, oxide.y0, hole.right, row.hole_low});
        add(layout, layers::thick_gate_ox, {hole.left, row.hole_high, hole.right, oxide.y1});
    }
    add(layout, layers::nwell, {-row.nwell_side, row.nwell_low, width + row.nwell_side, row.nwell_top});
    Coord island_left = width, island_right = 0;
    bool has_pmos = false;
    for (auto &activ : geometry.activ) {
        if (activ.band == BandKind::island) {
            island_left = std::min(island_left, activ.rect.x0);
            island_right = std::max(island_right, activ.rect.x1);
        }
        if (activ.band == BandKind::pmos && activ.p_type) has_pmos = true;
    }
    if (island_left < island_right) {
        Coord enclosure = row.island.low - row.island_low;
        add(layout, layers::nwell, {island_left - enclosure, row.island_low, island_right + enclosure, row.island_high});
    }

    // ACTIV AND IMPLANT
    if (has_pmos) add(layout, layers::psd, {0, row.psd_low, width, row.psd_high});
    for (auto &activ : geometry.activ) {
        add(layout, layers::activ, activ.rect);
        if (activ.p_type && activ.band != BandKind::pmos)
            add(layout, layers::psd, activ.rect.grown(psd_grow(row, activ.band, activ.tie)));
    }

    // GATES AND POLY
    for (auto &gate : geometry.gates) add(layout, layers::gatpoly, gate.poly);
    for (auto &[column, poly] : routing.poly) {
        Coord half = 0;
        for (auto &gate : geometry.gates)
            if (gate.column == column) half = std::max(half, (gate.poly.x1 - gate.poly.x0) / 2);
        Coord x = row.column_x(column);
        for (size_t j = 0; j < poly.size(); ++j) {
            if (poly[j] < 0) continue;
            Coord y = row.track_y(static_cast<int>(j));
            add(layout, layers::gatpoly, {x - half, y - row.poly_pad_half, x + half, y + row.poly_pad_half});
            if (j + 1 < poly.size() && poly[j + 1] == poly[j])
                add(layout, layers::gatpoly, {x - half, y, x + half, row.track_y(static_cast<int>(j + 1))});
            if (!routing.poly_contact.at(column)[j]) continue;
            add(layout, layers::cont, {x - row.contact / 2, y - row.contact / 2, x + row.contact / 2, y + row.contact / 2});
            if (half < row.poly_pad_half)
                add(layout, layers::gatpoly, {x - row.poly_pad_half, y - row.poly_pad_half, x + row.poly_pad_half, y + row.poly_pad_half});
        }
    }
    // DIFFUSION CONTACTS
    for (auto &column : geometry.contacts)
        for (int track : column.tracks) {
            Coord x = row.column_x(column.column), y = row.track_y(track);
            add(layout, layers::cont, {x - row.contact / 2, y - row.contact / 2, x + row.contact / 2, y + row.contact / 2});
        }

    // METAL1
    const int ground = 0, power = 1;
    add(layout, layers::metal1, {0, -row.rail_half, width, row.rail_half}, nets[ground]);
    add(layout, layers::metal1, {0, height - row.rail_half, width, height + row.rail_half}, nets[power]);
    const auto &metal = routing.metal;
    const Coord wire = row.wire_half;
    for (size_t c = 1; c < metal.size(); ++c)
        for (size_t j = 0; j < metal[c].size(); ++j) {
            int net = metal[c][j];
            if (net < 0) continue;
            Coord x = row.column_x(static_cast<int>(c)), y = row.track_y(static_cast<int>(j));
            bool rail_node = j == 0 || j + 1 == metal[c].size();
            if (!rail_node) add(layout, layers::metal1, node_shape(row, NodeShape::wire, static_cast<int>(c), static_cast<int>(j)), nets[net]);
            bool next_rail = j + 2 == metal[c].size();
            if (j + 1 < metal[c].size() && metal[c][j + 1] == net && !(rail_node && next_rail))
                add(layout, layers::metal1, {x - wire, y, x + wire, row.track_y(static_cast<int>(j + 1))}, nets[net]);
            if (!rail_node && c + 1 < metal.size() && metal[c + 1][j] == net)
                add(layout, layers::metal1, {x, y - wire, row.column_x(static_cast<int>(c + 1)), y + wire}, nets[net]);
        }

    // CONTACT END CAPS AND PIN PADS
    auto cap = [&](int column, int track) {
        int net = metal[column][track];
        if (net < 0) throw SolveError(cell.name + ": a contact has no Metal1 at column " + std::to_string(column));
        add(layout, layers::metal1, node_shape(row, NodeShape::cap, column, track), nets[net]);
    };
    for (auto &column : geometry.contacts)
        for (int track : column.tracks) cap(column.column, track);
    for (auto &[column, contacts] : routing.poly_contact)
        for (size_t j = 0; j < contacts.size(); ++j)
            if (contacts[j]) cap(column, static_cast<int>(j));
    for (auto &[net, node] : routing.pins)
        add(layout, layers::metal1, node_shape(row, NodeShape::pin, node.first, node.second), net);

    // METAL2 AND VIA1
    // A Via1 lands on a Metal1 pad, as a pin does, and takes its end caps on Metal2.
    const auto &metal2 = routing.metal2;
    for (size_t c = 1; c < metal2.size(); ++c)
        for (size_t j = 1; j < metal2[c].size(); ++j) {
            int net = metal2[c][j];
            if (net < 0) continue;
            int column = static_cast<int>(c), track = static_cast<int>(j);
            bool via = routing.via[c][j];
            add(layout, layers::metal2, metal2_shape(row, via, column, track), nets[net]);
            if (c + 1 < metal2.size() && metal2[c + 1][j] == net) {
                Coord y = row.track_y(track);
                add(layout, layers::metal2, {row.column_x(column), y - row.metal2_half, row.column_x(column + 1), y + row.metal2_half},
                    nets[net]);
            }
            if (!via) continue;
            if (metal[c][j] != net) throw SolveError(cell.name + ": a Via1 joins two nets at column " + std::to_string(c));
            Coord x = row.column_x(column), y = row.track_y(track), half = row.via / 2;
            add(layout, layers::via1, {x - half, y - half, x + half, y + half});
            add(layout, layers::metal1, node_shape(row, NodeShape::pin, column, track), nets[net]);
        }

    // VDDL METAL2 PIN
    // On the Metal2 track of the VDDL pad, with a Via1 down to it, up to the
    // landing of a strap at the mid-height.
    bool island_supply = std::count(cell.supplies.begin(), cell.supplies.end(), cell.island_power) > 0;
    if (island_supply) {
        auto pad = routing.pins.find(cell.island_power);
        if (pad == routing.pins.end()) throw SolveError(cell.name + ": " + cell.island_power + " has no pad for its Via1");
        Coord x = row.column_x(pad->second.first), y = row.track_y(pad->second.second);
        Coord half = row.via / 2;
        add(layout, layers::via1, {x - half, y - half, x + half, y + half});
        Rect pin = vddl_pin(row, pad->second.first, pad->second.second);
        add(layout, layers::metal2, pin, cell.island_power);
        add(layout, layers::metal2_pin, pin, cell.island_power);
        layout.labels.push_back({layers::metal2_text, x, row.mid_height(), cell.island_power});
    }

    merge_shapes(layout, layers::metal1);
    merge_shapes(layout, layers::metal2);
    merge_shapes(layout, layers::gatpoly);

    // PIN PIECES
    // A signal net that crosses on Metal2 falls into several pieces of
    // Metal1. Only the piece under its pad is the pin, and the others are
    // obstructions, because a pin's port is one connected piece of its layer.
    for (auto &[port, node] : routing.pins) {
        if (port == cell.island_power) continue;
        Coord x = row.column_x(node.first), y = row.track_y(node.second);
        std::vector<size_t> members;
        for (size_t k = 0; k < layout.shapes.size(); ++k)
            if (same_layer(layout.shapes[k].layer, layers::metal1) && layout.shapes[k].net == port) members.push_back(k);
        std::vector<bool> reached(members.size(), false);
        std::vector<size_t> stack;
        for (size_t a = 0; a < members.size(); ++a) {
            const Rect &r = layout.shapes[members[a]].rect;
            if (r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1) {
                reached[a] = true;
                stack.push_back(a);
            }
        }
        if (stack.empty()) throw SolveError(cell.name + ": the pad of " + port + " lies on no Metal1 of its net");
        while (!stack.empty()) {
            size_t a = stack.back();
            stack.pop_back();
            const Rect &p = layout.shapes[members[a]].rect;
            for (size_t b = 0; b < members.size(); ++b) {
                const Rect &q = layout.shapes[members[b]].rect;
                if (reached[b] || p.x0 > q.x1 || q.x0 > p.x1 || p.y0 > q.y1 || q.y0 > p.y1) continue;
                reached[b] = true;
                stack.push_back(b);
            }
        }
        for (size_t a = 0; a < members.size(); ++a)
            if (!reached[a]) layout.shapes[members[a]].net.clear();
    }

    // PINS AND LABELS
    auto pin_of = [&](const std::string &name, const std::string &direction, const std::string &use,
                      Layer layer = layers::metal1) { layout.pins.push_back({name, direction, use, layer}); };
    for (auto &port : cell.ports) {
        if (port == cell.ground) pin_of(port, "INOUT", "GROUND");
        else if (port == cell.power) pin_of(port, "INOUT", "POWER");
        else if (port == cell.island_power) pin_of(port, "INOUT", "POWER", layers::metal2);
        else if (std::count(cell.inputs.begin(), cell.inputs.end(), port)) pin_of(port, "INPUT", "SIGNAL");
        else pin_of(port, "OUTPUT", "SIGNAL");
    }
    // Metal1 of the rails and signal pins carries the pin purpose; VDDL is a
    // pin on Metal2 only.
    std::vector<Shape> pins;
    for (auto &shape : layout.shapes)
        if (same_layer(shape.layer, layers::metal1) && shape.net != cell.island_power &&
            std::count(cell.ports.begin(), cell.ports.end(), shape.net))
            pins.push_back({layers::metal1_pin, shape.rect, shape.net});
    layout.shapes.insert(layout.shapes.end(), pins.begin(), pins.end());

    for (auto &port : cell.ports) {
        if (port == cell.ground) {
            layout.labels.push_back({layers::metal1_text, width / 2, 0, port});
            continue;
        }
        if (port == cell.power) {
            layout.labels.push_back({layers::metal1_text, width / 2, height, port});
            continue;
        }
        if (port == cell.island_power) continue;
        auto pad = routing.pins.find(port);
        if (pad == routing.pins.end()) throw SolveError(cell.name + ": pin " + port + " has no pad on the Metal2 track grid");
        layout.labels.push_back({layers::metal1_text, row.column_x(pad->second.first), row.track_y(pad->second.second), port});
    }
    return layout;
}

}  // namespace ovs
