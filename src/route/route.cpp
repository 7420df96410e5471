#include "route/route.h"

#include <algorithm>
#include <functional>
#include <set>
#include <tuple>

#include "route/model.h"
#include "template/row_template.h"

#include <z3++.h>

namespace ovs {

using namespace routing;

namespace {

// WIRING WEIGHTS
constexpr int metal_weight = 2;
constexpr int poly_weight = 5;
constexpr int contact_weight = 1;

constexpr int wiring_passes = 2;

}  // namespace

std::vector<NodeRef> keeper_neighbours(const RowTemplate &row, const NodeRef &node, bool vertical) {
    std::vector<NodeRef> beside;
    for (bool metal2 : {false, true})
        for (int track : {node.track - 1, node.track + 1}) beside.push_back({metal2, node.column, track});
    beside.push_back({!node.metal2, node.column, node.track});
    if (vertical && !node.metal2) {
        int step = 1;
        while (nodes_clash(row, NodeShape::wire, node.column, node.track, NodeShape::wire, node.column + step, node.track)) ++step;
        for (int column : {node.column - step, node.column + step}) beside.push_back({false, column, node.track});
    }
    return beside;
}

std::vector<NodeRef> keeper_contact_neighbours(const RowTemplate &row, int column, int track) {
    std::vector<NodeRef> beside;
    for (auto &ref : keeper_neighbours(row, {false, column, track}, false))
        if (ref.metal2) beside.push_back(ref);
    return beside;
}

bool keeper_neighbour_allowed(const CellSpec &cell, const std::string &net) {
    return net == cell.keeper_bias || net == cell.power;
}

Rect node_shape(const RowTemplate &row, NodeShape shape, int column, int track) {
    Coord x = row.column_x(column), y = row.track_y(track);
    Coord half_x = row.wire_half, half_y = row.wire_half;
    if (shape == NodeShape::cap) half_x = row.cap_half;
    if (shape == NodeShape::pin) {
        half_x = row.pin_half_x;
        half_y = row.pin_half_y;
    }
    return {x - half_x, y - half_y, x + half_x, y + half_y};
}

bool nodes_clash(const RowTemplate &row, NodeShape a, int column_a, int track_a, NodeShape b, int column_b,
                 int track_b) {
    return closer_than(node_shape(row, a, column_a, track_a), node_shape(row, b, column_b, track_b), row.metal_space);
}

namespace {

// Routes on Metal1 and poly alone, or with Metal2 and Via1 as well.
RouteResult route_layers(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                         const SolverLimits &limits, bool with_metal2, const Routing *start) {
    seed_solvers(limits.seed);
    z3::context context;
    Model m(context, row, geometry);
    m.nets = cell_nets(cell);
    m.net_count = static_cast<int>(m.nets.size());
    m.pins = cell.inputs;
    m.pins.insert(m.pins.end(), cell.outputs.begin(), cell.outputs.end());
    // The VDDL of an island takes a pad for the Via1 under its Metal2 pin.
    if (std::count(cell.supplies.begin(), cell.supplies.end(), cell.island_power)) m.pins.push_back(cell.island_power);
    m.columns = geometry.width_units;
    const int tracks = row.tracks;
    const int items = static_cast<int>(cell.items.size());

    auto fresh = [&](const std::string &prefix, int column, int track) {
        Node node;
        for (int k = 0; k < m.net_count; ++k)
            node.net.push_back(context.bool_const(
                (prefix + std::to_string(column) + "_" + std::to_string(track) + "_" + std::to_string(k)).c_str()));
        return node;
    };

    // NODES
    m.metal.resize(m.columns);
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) {
            Node node = fresh("m", c, j);
            if (m.rail(j)) {
                int rail_net = j == 0 ? m.ground : m.power;
                m.forbid(node, rail_net);
                node.net[rail_net] = context.bool_val(true);
            }
            m.metal[c].push_back(node);
        }
    for (auto &gate : geometry.gates) {
        if (!std::count(m.gate_columns.begin(), m.gate_columns.end(), gate.column)) m.gate_columns.push_back(gate.column);
        m.poly_half[gate.column] = std::max(m.poly_half[gate.column], (gate.poly.x1 - gate.poly.x0) / 2);
    }
    for (int g : m.gate_columns)
        for (int j = 0; j <= tracks; ++j) {
            Node node = fresh("p", g, j);
            if (m.rail(j)) m.forbid(node);
            m.poly[g].push_back(node);
            m.contact[g].push_back(m.rail(j) ? context.bool_val(false)
                                             : context.bool_const(("pc_" + std::to_string(g) + "_" + std::to_string(j)).c_str()));
        }

    // METAL2 NODES AND VIAS
    // Metal2 carries signals only, on the tracks clear of the edges and half
    // of M2.b inside the sides; a Via1 also needs room for its end caps and
    // a Metal1 landing clear of the rails.
    auto routable = routing_tracks(row, cell);
    auto landings = pad_tracks(row, cell);
    auto metal2_ok = metal2_tracks(row, cell);
    const int vddl = std::count(cell.supplies.begin(), cell.supplies.end(), cell.island_power) ? m.index(cell.island_power) : -1;
    m.metal2.resize(m.columns);
    m.via.assign(m.columns, std::vector<z3::expr>(tracks + 1, context.bool_val(false)));
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) {
            bool open = with_metal2 && std::count(metal2_ok.begin(), metal2_ok.end(), j) &&
                        metal2_inside(row, m.columns, false, c, j);
            Node node;
            for (int k = 0; k < m.net_count; ++k) {
                bool signal = k != m.ground && k != m.power && k != vddl;
                node.net.push_back(open && signal ? context.bool_const(("n" + std::to_string(c) + "_" + std::to_string(j) + "_" +
                                                                        std::to_string(k)).c_str())
                                                  : context.bool_val(false));
            }
            m.metal2[c].push_back(node);
            if (open && metal2_inside(row, m.columns, true, c, j) && std::count(landings.begin(), landings.end(), j))
                m.via[c][j] = context.bool_const(("v" + std::to_string(c) + "_" + std::to_string(j)).c_str());
        }

    // NET BOXES
    // A signal net stays within two sites of the columns of its terminals,
    // which keeps the model small in a wide cell. A net with no terminal, the
    // inner node of a stack, takes no node at all.
    {
        std::vector<int> leftmost(m.net_count, m.columns), rightmost(m.net_count, -1);
        auto widen = [&](const std::string &name, int column) {
            int net = m.index(name);
            leftmost[net] = std::min(leftmost[net], column);
            rightmost[net] = std::max(rightmost[net], column);
        };
        for (auto &column : geometry.contacts) widen(column.net, column.column);
        for (auto &gate : geometry.gates) widen(gate.net, gate.column);
        const int reach = 2 * 2;
        for (int net = 0; net < m.net_count; ++net) {
            if (net == m.ground || net == m.power) continue;
            auto outside = [&](int c) { return c < leftmost[net] - reach || c > rightmost[net] + reach; };
            for (int c = 1; c < m.columns; ++c) {
                if (!outside(c)) continue;
                for (int j = 1; j < tracks; ++j) m.metal[c][j].net[net] = context.bool_val(false);
                for (int j = 1; j < tracks; ++j) m.metal2[c][j].net[net] = context.bool_val(false);
                if (m.poly.count(c))
                    for (int j = 1; j < tracks; ++j) m.poly[c][j].net[net] = context.bool_val(false);
            }
        }
    }

    // RAILS (M1.b between a wire and a rail) AND RESERVED TRACKS
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            if (std::count(routable.begin(), routable.end(), j)) continue;
            Rect pad = m.wire(c, j);
            bool near_ground = closer_than(pad, Rect{pad.x0, -row.rail_half, pad.x1, row.rail_half}, row.metal_space);
            bool near_power = closer_than(pad, Rect{pad.x0, row.height - row.rail_half, pad.x1, row.height + row.rail_half},
                                          row.metal_space);
            Node &node = m.metal[c][j];
            for (int k = 0; k < m.net_count; ++k)
                if (!(near_ground && k == m.ground) && !(near_power && k == m.power)) m.add(!node.net[k]);
        }

    // ONE NET A NODE
    auto one_net = [&](Node &node) {
        for (int k = 0; k < m.net_count; ++k)
            for (int l = k + 1; l < m.net_count; ++l)
                if (!node.net[k].is_false() && !node.net[l].is_false()) m.add(!node.net[k] || !node.net[l]);
    };
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) one_net(m.metal[c][j]);
    for (int g : m.gate_columns)
        for (int j = 1; j < tracks; ++j) one_net(m.poly[g][j]);

    // NO SQUARES
    // Four nodes of one net at the corners of a square leave a hole under
    // M1.b in the Metal1, and filled they would be wide metal under M1.e.
    for (int c = 1; c + 1 < m.columns; ++c)
        for (int j = 0; j < tracks; ++j)
            for (int k = 0; k < m.net_count; ++k) {
                z3::expr corners[] = {m.metal[c][j].net[k], m.metal[c + 1][j].net[k], m.metal[c][j + 1].net[k],
                                      m.metal[c + 1][j + 1].net[k]};
                if (std::any_of(std::begin(corners), std::end(corners), [](const z3::expr &e) { return e.is_false(); }))
                    continue;
                m.add(!(corners[0] && corners[1] && corners[2] && corners[3]));
            }

    // DIFFUSION CONTACTS
    std::set<std::pair<int, int>> contact_nodes;
    for (auto &column : geometry.contacts) {
        int net = m.index(column.net);
        if (column.column < 1 || column.column >= m.columns) throw SolveError(cell.name + ": contact column outside the cell");
        for (int j : column.tracks) {
            if (m.rail(j)) {
                if ((j == 0 ? m.ground : m.power) != net) m.add(context.bool_val(false), column.item);
                continue;
            }
            m.add(m.metal[column.column][j].net[net], column.item);
            contact_nodes.insert({column.column, j});
        }
    }

    // METAL1 SHAPES
    // Every node is drawn as a wire M1.a wide. A contact adds its M1.c1 end
    // caps along the track, and the pin of a signal net the Metal1 of a
    // Via1 landing on one node of the Metal2 track grid.
    std::vector<bool> pin_net(m.net_count, false);
    for (auto &pin : m.pins) pin_net[m.index(pin)] = true;
    m.used.assign(m.columns, {});
    m.capped.assign(m.columns, {});
    m.pin.assign(m.columns, {});
    for (int c = 0; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) {
            m.used[c].push_back(context.bool_val(false));
            m.capped[c].push_back(context.bool_val(false));
            m.pin[c].emplace_back(m.net_count, context.bool_val(false));
        }
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) {
            m.used[c][j] = m.used_of(m.metal[c][j]);
            if (contact_nodes.count({c, j})) m.capped[c][j] = context.bool_val(true);
            else if (m.contact.count(c)) m.capped[c][j] = m.contact[c][j];
            if (c % 2 != 0 || m.rail(j) || !std::count(landings.begin(), landings.end(), j)) continue;
            for (int k = 0; k < m.net_count; ++k)
                if (pin_net[k] && !m.metal[c][j].net[k].is_false()) {
                    m.pin[c][j][k] = context.bool_const(("pin_" + std::to_string(c) + "_" + std::to_string(j) + "_" +
                                                         std::to_string(k)).c_str());
                    m.add(!m.pin[c][j][k] || m.metal[c][j].net[k]);
                }
        }
    struct Drawn {
        NodeShape shape;
        z3::expr present;
    };
    auto drawn_at = [&](int c, int j) {
        std::vector<Drawn> shapes{{NodeShape::wire, context.bool_val(true)}};
        if (!m.capped[c][j].is_false()) shapes.push_back({NodeShape::cap, m.capped[c][j]});
        z3::expr any_pin = context.bool_val(false);
        for (auto &literal : m.pin[c][j]) any_pin = any_pin || literal;
        any_pin = (any_pin || m.via[c][j]).simplify();
        if (!any_pin.is_false()) shapes.push_back({NodeShape::pin, any_pin});
        return shapes;
    };

    // METAL1 SPACING (M1.b between different nets)
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            auto here = drawn_at(c, j);
            for (int dc = 0; dc <= 2; ++dc)
                for (int dj = -2; dj <= 2; ++dj) {
                    if (dc == 0 && dj <= 0) continue;
                    int c2 = c + dc, j2 = j + dj;
                    if (!m.on_grid(c2, j2) || m.rail(j2)) continue;
                    Node &a = m.metal[c][j], &b = m.metal[c2][j2];
                    for (auto &shape_a : here)
                        for (auto &shape_b : drawn_at(c2, j2)) {
                            if (!nodes_clash(row, shape_a.shape, c, j, shape_b.shape, c2, j2)) continue;
                            z3::expr shown = shape_a.present && shape_b.present && m.used[c2][j2];
                            for (int k = 0; k < m.net_count; ++k)
                                if (!a.net[k].is_false()) m.add(!a.net[k] || !shown || b.net[k]);
                        }
                }
        }

    // TRACK BETWEEN NETS
    // The first try keeps different nets as far apart as nodes of the width
    // of a contact's end caps, which leaves a free track between them. The
    // router then has far fewer routings to choose from and finds one
    // quickly where one exists; neighbouring tracks are opened only when
    // that try is proven to fail.
    z3::expr spread = context.bool_const("spread");
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j)
            for (int dc = 0; dc <= 1; ++dc)
                for (int dj = -1; dj <= 1; ++dj) {
                    if (dc == 0 && dj <= 0) continue;
                    int c2 = c + dc, j2 = j + dj;
                    if (!m.on_grid(c2, j2) || m.rail(j2)) continue;
                    if (nodes_clash(row, NodeShape::wire, c, j, NodeShape::wire, c2, j2)) continue;
                    Rect a = m.wire(c, j).grown(row.cap_half - row.wire_half);
                    Rect b = m.wire(c2, j2).grown(row.cap_half - row.wire_half);
                    if (!closer_than(a, b, row.metal_space)) continue;
                    for (int k = 0; k < m.net_count; ++k)
                        if (!m.metal[c][j].net[k].is_false())
                            m.add(!spread || !m.metal[c][j].net[k] || !m.used[c2][j2] || m.metal[c2][j2].net[k]);
                }

    // PIN PAD NOTCHES
    // A pad taller than a wire beside a wire of its own net that turns at
    // the next column leaves a notch under M1.b between the two.
    Coord notch = row.unit - row.pin_half_x - row.wire_half;
    if (row.pin_half_y > row.wire_half && notch > 0 && notch < row.metal_space)
        for (int c = 1; c < m.columns; ++c)
            for (int j = 1; j < tracks; ++j)
                for (int k = 0; k < m.net_count; ++k) {
                    z3::expr pad = (m.pin[c][j][k] || (m.via[c][j] && m.metal[c][j].net[k])).simplify();
                    if (pad.is_false()) continue;
                    for (int c2 : {c - 1, c + 1})
                        for (int j2 : {j - 1, j + 1})
                            if (m.on_grid(c2, j2))
                                m.add(!pad || !m.metal[c2][j].net[k] || !m.metal[c2][j2].net[k]);
                }

    // METAL1 AREA (M1.d)
    // A node lies in a vertical run that meets the area alone, beside a node
    // that does, or in a long enough horizontal run.
    if (row.area_run_across > 1 || row.area_run_along > 1)
        for (int c = 1; c < m.columns; ++c)
            for (int j = 1; j < tracks; ++j)
                for (int k = 0; k < m.net_count; ++k) {
                    z3::expr literal = m.metal[c][j].net[k];
                    if (literal.is_false()) continue;
                    auto across = [&](int column) {
                        z3::expr any = context.bool_val(false);
                        int run = row.area_run_across;
                        for (int low = j - run + 1; low <= j; ++low) {
                            if (low < 0 || low + run - 1 > tracks) continue;
                            z3::expr all = context.bool_val(true);
                            for (int t = low; t < low + run; ++t) all = all && m.metal[column][t].net[k];
                            any = any || all;
                        }
                        return any;
                    };
                    z3::expr enough = across(c);
                    int run = row.area_run_along;
                    for (int low = c - run + 1; low <= c; ++low) {
                        if (low < 1 || low + run - 1 >= m.columns) continue;
                        z3::expr all = context.bool_val(true);
                        for (int x = low; x < low + run; ++x) all = all && m.metal[x][j].net[k];
                        enough = enough || all;
                    }
                    for (int c2 : {c - 1, c + 1})
                        if (c2 >= 1 && c2 < m.columns) enough = enough || (m.metal[c2][j].net[k] && across(c2));
                    m.add(!literal || enough);
                }

    // METAL2
    m.used2.assign(m.columns, std::vector<z3::expr>(tracks + 1, context.bool_val(false)));
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) m.used2[c][j] = m.used_of(m.metal2[c][j]);
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            Node &node = m.metal2[c][j];
            z3::expr &via = m.via[c][j];
            if (m.used2[c][j].is_false()) continue;
            one_net(node);

            // Via1 joins one net on both metals
            if (!via.is_false()) {
                m.add(!via || m.used2[c][j]);
                for (int k = 0; k < m.net_count; ++k)
                    m.add(!via || m.metal[c][j].net[k] == node.net[k]);
            }

            // M2.d: no run of one net shorter than metal2_area_run, as
            // clauses that forbid each shorter run between two other nodes
            for (int k = 0; k < m.net_count; ++k) {
                if (node.net[k].is_false()) continue;
                auto net_at = [&](int x) { return x >= 1 && x < m.columns ? m.metal2[x][j].net[k] : context.bool_val(false); };
                for (int length = 1; length < row.metal2_area_run; ++length) {
                    z3::expr shorter = !net_at(c - 1) && !net_at(c + length);
                    for (int x = c; x < c + length; ++x) shorter = shorter && net_at(x);
                    m.add(!shorter.simplify());
                }
            }
        }

    // METAL2 SPACING (M2.b) AND VIA1 SPACING (V1.b)
    // Two pieces of one net on a track that come closer than M2.b are
    // joined along it, as the deck measures space within a net too.
    auto drawn2 = [&](int c, int j) {
        std::vector<std::pair<bool, z3::expr>> shapes{{false, context.bool_val(true)}};
        if (!m.via[c][j].is_false()) shapes.push_back({true, m.via[c][j]});
        return shapes;
    };
    auto via_square = [&](int c, int j) {
        Coord x = row.column_x(c), y = row.track_y(j), half = row.via / 2;
        return Rect{x - half, y - half, x + half, y + half};
    };
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            if (m.used2[c][j].is_false() && m.via[c][j].is_false()) continue;
            for (int dc = 0; dc <= 4; ++dc)
                for (int dj = -1; dj <= 1; ++dj) {
                    if (dc == 0 && dj <= 0) continue;
                    int c2 = c + dc, j2 = j + dj;
                    if (!m.on_grid(c2, j2) || m.rail(j2)) continue;
                    if (!m.via[c][j].is_false() && !m.via[c2][j2].is_false() &&
                        closer_than(via_square(c, j), via_square(c2, j2), row.via_space))
                        m.add(!m.via[c][j] || !m.via[c2][j2]);
                    if (m.used2[c2][j2].is_false()) continue;
                    Node &a = m.metal2[c][j], &b = m.metal2[c2][j2];
                    for (auto &[via_a, present_a] : drawn2(c, j))
                        for (auto &[via_b, present_b] : drawn2(c2, j2)) {
                            if (!closer_than(metal2_shape(row, via_a, c, j), metal2_shape(row, via_b, c2, j2), row.metal2_space))
                                continue;
                            z3::expr shown = present_a && present_b;
                            for (int k = 0; k < m.net_count; ++k) {
                                if (a.net[k].is_false()) continue;
                                z3::expr joined = b.net[k];
                                if (dj == 0)
                                    for (int x = c + 1; x < c2; ++x) joined = joined && m.metal2[x][j].net[k];
                                m.add(!a.net[k] || !shown || !m.used2[c2][j2] || joined.simplify());
                            }
                        }
                }
        }

    // VDDL PIN AND SIGNAL PIN ACCESS
    // The VDDL pad stands over the island, where the placer counts it, and
    // the pin above it takes the Metal2 of its span. At a signal pad a block
    // router lands a Via1 and leaves on Metal2 along the pad's column, so
    // internal Metal2 keeps M2.b from both and no Via1 comes within V1.b.
    std::vector<std::pair<Coord, Coord>> island_spans;
    for (auto &activ : geometry.activ)
        if (activ.band == BandKind::island)
            island_spans.push_back({activ.rect.x0 + row.contact_reach, activ.rect.x1 - row.contact_reach});
    auto pad_tracks = vddl_pad_tracks(row, cell);
    auto keep_clear = [&](const z3::expr &pad, int c, int j, const std::vector<Rect> &shapes) {
        for (int c2 = 1; c2 < m.columns; ++c2)
            for (int j2 = 1; j2 < tracks; ++j2) {
                if (std::abs(c2 - c) > 6) continue;
                if (!m.via[c2][j2].is_false() && closer_than(via_square(c, j), via_square(c2, j2), row.via_space))
                    m.add(!pad || !m.via[c2][j2]);
                for (auto &[via, present] : drawn2(c2, j2)) {
                    if (m.used2[c2][j2].is_false()) continue;
                    Rect shape = metal2_shape(row, via, c2, j2);
                    bool near = std::any_of(shapes.begin(), shapes.end(),
                                            [&](const Rect &other) { return closer_than(shape, other, row.metal2_space); });
                    if (near) m.add(!pad || !present || !m.used2[c2][j2]);
                }
            }
    };
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j)
            for (auto &pin : m.pins) {
                int net = m.index(pin);
                z3::expr pad = m.pin[c][j][net];
                if (pad.is_false()) continue;
                if (net == vddl) {
                    Coord x = row.column_x(c);
                    bool over = std::any_of(island_spans.begin(), island_spans.end(),
                                            [&](const std::pair<Coord, Coord> &span) { return x >= span.first && x <= span.second; });
                    if (!over || !std::count(pad_tracks.begin(), pad_tracks.end(), j)) {
                        m.add(!pad);
                        continue;
                    }
                    keep_clear(pad, c, j, {vddl_pin(row, c, j)});
                } else {
                    keep_clear(pad, c, j, pin_access(row, c, j));
                }
            }

    // VKEEP NEIGHBOURS
    if (std::count(m.nets.begin(), m.nets.end(), cell.keeper_bias)) {
        const int keep = m.index(cell.keeper_bias);
        auto node_at = [&](const NodeRef &ref) -> Node * {
            if (!m.on_grid(ref.column, ref.track)) return nullptr;
            return ref.metal2 ? &m.metal2[ref.column][ref.track] : &m.metal[ref.column][ref.track];
        };
        auto refuse = [&](const NodeRef &ref, const z3::expr &when) {
            Node *node = node_at(ref);
            if (!node || when.is_false()) return;
            for (int k = 0; k < m.net_count; ++k)
                if (!keeper_neighbour_allowed(cell, m.nets[k]) && !node->net[k].is_false()) m.add(!when || !node->net[k]);
        };
        for (int c = 1; c < m.columns; ++c)
            for (int j = 1; j < tracks; ++j) {
                for (bool metal2 : {false, true}) {
                    z3::expr here = (metal2 ? m.metal2 : m.metal)[c][j].net[keep];
                    if (here.is_false()) continue;
                    if (!metal2 && contact_nodes.count({c, j})) {
                        for (auto &ref : keeper_contact_neighbours(row, c, j)) refuse(ref, here);
                        continue;
                    }
                    for (auto &ref : keeper_neighbours(row, {metal2, c, j}, false)) refuse(ref, here);
                    if (metal2) continue;
                    z3::expr vertical = (here && (m.metal[c][j - 1].net[keep] || m.metal[c][j + 1].net[keep])).simplify();
                    auto plain = keeper_neighbours(row, {false, c, j}, false);
                    for (auto &ref : keeper_neighbours(row, {false, c, j}, true))
                        if (std::find(plain.begin(), plain.end(), ref) == plain.end()) refuse(ref, vertical);
                }
            }
    }

    // POLY AGAINST GATES, ACTIV AND CONTACTS
    for (int g : m.gate_columns)
        for (int j = 1; j < tracks; ++j) {
            Node &p = m.poly[g][j];
            Rect pad = m.poly_pad(g, j), square = m.contact_square(g, j);
            z3::expr pc = m.contact[g][j];
            for (int k = 0; k < m.net_count; ++k) {
                m.add(!pc || p.net[k] == m.metal[g][j].net[k]);
            }
            m.add(!pc || m.used_of(p));

            for (auto &gate : geometry.gates) {
                int net = m.index(gate.net);
                bool same_column = gate.column == g;
                if (same_column && pad.overlaps(gate.poly)) {
                    for (int k = 0; k < m.net_count; ++k)
                        if (k != net) m.add(!p.net[k], gate.item);
                    if (pad.overlaps(gate.channel)) m.add(!pc, gate.item);  // Cnt.j
                    continue;
                }
                if (!closer_than(pad, gate.poly, row.poly_space)) continue;  // Gat.b
                for (int k = 0; k < m.net_count; ++k) {
                    if (same_column && k == net) {
                        int toward = pad.y1 <= gate.poly.y0 ? j + 1 : j - 1;
                        m.add(!p.net[k] || m.poly[g][toward].net[k], gate.item);
                    } else {
                        m.add(!p.net[k], gate.item);
                    }
                }
            }
            for (auto &activ : geometry.activ) {
                // A pad within the width of its own gate's poly only lengthens
                // that gate, so Gat.d does not apply to it.
                bool own_gate = false;
                for (auto &gate : geometry.gates)
                    if (gate.column == g && gate.item == activ.item && pad.overlaps(gate.poly) &&
                        pad.x0 >= gate.poly.x0 && pad.x1 <= gate.poly.x1)
                        own_gate = true;
                if (!own_gate && closer_than(pad, activ.rect, row.poly_activ_space))  // Gat.d
                    for (int k = 0; k < m.net_count; ++k) m.add(!p.net[k], activ.item);
                if (closer_than(square, activ.rect, row.poly_contact_activ)) m.add(!pc, activ.item);  // Cnt.e
            }
            for (auto &column : geometry.contacts)
                for (int t : column.tracks) {
                    Rect other = m.contact_square(column.column, t);
                    if (closer_than(pad, other, row.contact_poly_space))  // Cnt.f
                        for (int k = 0; k < m.net_count; ++k) m.add(!p.net[k], column.item);
                    if (closer_than(square, other, row.contact_space)) m.add(!pc, column.item);  // Cnt.b
                }
        }
    // WIDE CONTACT PADS
    // Where the contact pad is wider than the poly of its column, it keeps
    // Gat.b from other poly and Gat.d from Activ by itself.
    for (int g : m.gate_columns)
        for (int j = 1; j < tracks; ++j) {
            Rect wide = m.contact_pad(g, j);
            if (wide.x1 - wide.x0 <= m.poly_pad(g, j).x1 - m.poly_pad(g, j).x0) continue;
            z3::expr pc = m.contact[g][j];
            for (auto &gate : geometry.gates)
                if (gate.column != g && closer_than(wide, gate.poly, row.poly_space)) m.add(!pc, gate.item);
            for (int other : m.gate_columns) {
                if (other == g) continue;
                for (int j2 = 1; j2 < tracks; ++j2)
                    if (closer_than(wide, m.poly_pad(other, j2), row.poly_space)) m.add(!pc || !m.used_of(m.poly[other][j2]));
            }
            for (auto &activ : geometry.activ)
                if (closer_than(wide, activ.rect, row.poly_activ_space)) m.add(!pc, activ.item);
            for (int j2 = j + 1; j2 < tracks; ++j2)
                if (closer_than(wide, m.contact_pad(g, j2), row.poly_space)) m.add(!pc || !m.contact[g][j2]);
        }

    // POLY NODES APART (Gat.b) AND POLY CONTACTS APART (Cnt.b)
    for (size_t a = 0; a < m.gate_columns.size(); ++a)
        for (size_t b = a; b < m.gate_columns.size(); ++b) {
            int ga = m.gate_columns[a], gb = m.gate_columns[b];
            for (int j = 1; j < tracks; ++j)
                for (int j2 = 1; j2 < tracks; ++j2) {
                    if (ga == gb && j2 <= j) continue;
                    if (closer_than(m.contact_square(ga, j), m.contact_square(gb, j2), row.contact_space))
                        m.add(!m.contact[ga][j] || !m.contact[gb][j2]);
                    if (!closer_than(m.poly_pad(ga, j), m.poly_pad(gb, j2), row.poly_space)) continue;
                    Node &p = m.poly[ga][j], &q = m.poly[gb][j2];
                    if (ga == gb && j2 == j + 1) m.no_clash(p, q);
                    else m.add(!m.used_of(p) || !m.used_of(q));
                }
        }

    // CONNECTIVITY GRAPH
    // Connectivity is added lazily: a model whose net falls apart, or whose
    // pin node is off the net, gets cuts that ask for a node of that net in
    // every ring around the piece.
    Graph graph = build_graph(m, geometry);
    std::vector<z3::expr> solver_guarded;   // constraints that carry their own guards

    // CROSSINGS
    // Only the metals cross a column and only Metal1 and poly cross a
    // track, so a net holds a metal node in every column between its
    // outermost terminals, and a Metal1 or poly node on every track between them.
    std::vector<z3::expr> placed;
    for (int i = 0; i < items; ++i) placed.push_back(context.bool_const(("placed_" + cell.items[i].name).c_str()));
    for (int net = 0; net < m.net_count; ++net) {
        auto &terminals = graph.terminals[net];
        if (terminals.size() < 2) continue;
        bool rail_net = net == m.ground || net == m.power;
        struct Extent {
            int column, low, high, item;
        };
        std::vector<Extent> extents;
        for (auto &terminal : terminals) {
            auto &vertex = graph.vertices[terminal.vertex];
            Extent extent{vertex.column, vertex.track, vertex.track, terminal.item};
            if (vertex.gate >= 0) {
                extent.low = tracks;
                extent.high = 0;
                for (auto &[next, condition] : graph.edges[terminal.vertex]) {
                    extent.low = std::min(extent.low, graph.vertices[next].track);
                    extent.high = std::max(extent.high, graph.vertices[next].track);
                }
            }
            extents.push_back(extent);
        }
        auto guard = [&](const Extent &a, const Extent &b) {
            z3::expr both = context.bool_val(true);
            if (a.item >= 0) both = both && placed[a.item];
            if (b.item >= 0) both = both && placed[b.item];
            return both;
        };
        auto by_column = [](const Extent &a, const Extent &b) { return a.column < b.column; };
        auto left = *std::min_element(extents.begin(), extents.end(), by_column);
        auto right = *std::max_element(extents.begin(), extents.end(), by_column);
        if (!rail_net)
            for (int c = left.column + 1; c < right.column; ++c) {
                z3::expr any = context.bool_val(false);
                for (int j = 1; j < tracks; ++j) {
                    any = any || m.metal[c][j].net[net];
                    if (!m.metal2[c][j].net[net].is_false()) any = any || m.metal2[c][j].net[net];
                }
                solver_guarded.push_back(z3::implies(guard(left, right), any));
            }
        auto lowest = *std::min_element(extents.begin(), extents.end(),
                                         [](const Extent &a, const Extent &b) { return a.high < b.high; });
        auto highest = *std::max_element(extents.begin(), extents.end(),
                                          [](const Extent &a, const Extent &b) { return a.low < b.low; });
        for (int j = lowest.high + 1; j < highest.low; ++j) {
            z3::expr any = context.bool_val(false);
            for (int c = 1; c < m.columns; ++c) any = any || m.metal[c][j].net[net];
            for (int g : m.gate_columns) any = any || m.poly[g][j].net[net];
            solver_guarded.push_back(z3::implies(guard(lowest, highest), any));
        }
    }

    // RAIL DROPS
    // Each rail contact column runs straight to its rail. Without this the
    // rounds of cuts join the rails only slowly, one ring at a time.
    for (auto &column : geometry.contacts) {
        int net = m.index(column.net);
        if ((net != m.ground && net != m.power) || column.tracks.empty()) continue;
        auto [low, high] = std::minmax_element(column.tracks.begin(), column.tracks.end());
        int from = net == m.ground ? 1 : *high + 1, to = net == m.ground ? *low - 1 : tracks - 1;
        for (int j = from; j <= to; ++j) m.add(m.metal[column.column][j].net[net], column.item);
    }

    // NO STUBS
    // A node that is no terminal carries its net on at least two sides,
    // unless it holds the pin pad or widens a terminal; this keeps the lazy
    // rounds from growing dead ends one node at a time.
    for (int net = 0; net < m.net_count; ++net) {
        std::set<int> ends;
        for (auto &terminal : graph.terminals[net]) ends.insert(terminal.vertex);
        for (size_t v = 0; v < graph.vertices.size(); ++v) {
            auto &vertex = graph.vertices[v];
            if (vertex.gate >= 0 || vertex.track == 0 || vertex.track == tracks || ends.count(static_cast<int>(v))) continue;
            z3::expr literal = vertex_literal(m, geometry, vertex, net);
            if (literal.is_false()) continue;
            bool beside_end = false;
            z3::expr_vector sides(context);
            for (auto &[next, condition] : graph.edges[v]) {
                z3::expr other = vertex_literal(m, geometry, graph.vertices[next], net);
                if (other.is_false()) continue;
                if (ends.count(next)) beside_end = true;
                sides.push_back(other && condition);
            }
            if (!beside_end) m.add(!literal || z3::atleast(sides, 2) || pin_literal(m, vertex, net));
        }
    }
    // PINS: one pad for each signal pin
    for (auto &pin : m.pins) {
        int net = m.index(pin);
        z3::expr_vector pads(context);
        for (int c = 1; c < m.columns; ++c)
            for (int j = 1; j < tracks; ++j)
                if (!m.pin[c][j][net].is_false()) pads.push_back(m.pin[c][j][net]);
        if (pads.empty()) throw SolveError(cell.name + ": pin " + pin + " has no node for its pad");
        m.add(z3::atleast(pads, 1));
        m.add(z3::atmost(pads, 1));
    }

    // METAL2 TRACK OF VDDL
    // The column of the VDDL pad is the Metal2 track of its pin, so no signal
    // pad may stand there, where a block could not reach it on Metal2.
    if (std::count(m.pins.begin(), m.pins.end(), cell.island_power)) {
        int island = m.index(cell.island_power);
        for (int c = 1; c < m.columns; ++c) {
            z3::expr here = context.bool_val(false);
            for (int j = 1; j < tracks; ++j) here = here || m.pin[c][j][island];
            if (here.simplify().is_false()) continue;
            for (auto &pin : m.pins) {
                int net = m.index(pin);
                if (net == island) continue;
                for (int j = 1; j < tracks; ++j)
                    if (!m.pin[c][j][net].is_false()) m.add(!here || !m.pin[c][j][net]);
            }
        }
    }

    // FEASIBILITY WITH CAUSES
    z3::solver solver(context, "QF_FD");
    for (auto &[constraint, item] : m.constraints)
        solver.add(item < 0 ? constraint : z3::implies(placed[item], constraint));
    for (auto &constraint : solver_guarded) solver.add(constraint);
    z3::expr_vector assumptions(context);
    for (auto &literal : placed) assumptions.push_back(literal);

    // Solves until a model is connected, adding the cuts to the solver; unknown
    // where the solver or the count of rounds runs out.
    // Each check takes what is left of the count of its phase.
    int rounds = 0;
    double phase_start = 0, phase_count = limits.rlimit;
    std::vector<z3::expr> scoped_cuts;   // cuts found inside a solver scope
    auto solve_connected = [&](const z3::expr_vector &assumed, int round_limit) {
        for (;;) {
            if (rounds >= round_limit) return z3::unknown;
            double left = phase_count - (rlimit_count(solver.statistics()) - phase_start);
            if (left < 1) return z3::unknown;
            z3::params budget(context);
            budget.set("rlimit", static_cast<unsigned>(left));
            solver.set(budget);
            ++rounds;
            auto verdict = solver.check(assumed);
            if (verdict != z3::sat) return verdict;
            auto cuts = connectivity_cuts(m, geometry, graph, solver.get_model(), placed);
            if (cuts.empty()) return verdict;
            for (auto &cut : cuts) {
                solver.add(cut);
                scoped_cuts.push_back(cut);
            }
        }
    };

    // TRIES
    // The spread try takes at most half of the count, and its cuts hold for
    // the open one too. A spread try that fails with spread out of its core
    // shows that the placement alone is at fault.
    RouteResult result;
    z3::expr_vector kept_assumptions(context);
    for (auto literal : assumptions) kept_assumptions.push_back(literal);
    if (start) {
        // A routing in hand is taken as the first routing: every literal is
        // held at its value there for one check, and the wiring phases then
        // work from it as from a found one.
        const size_t height = tracks + 1;
        auto fits = [&](const auto &grid) {
            return grid.size() == static_cast<size_t>(m.columns) &&
                   std::all_of(grid.begin(), grid.end(), [&](const auto &column) { return column.size() == height; });
        };
        bool gates_fit = std::all_of(m.gate_columns.begin(), m.gate_columns.end(), [&](int g) {
            auto poly = start->poly.find(g);
            auto contacts = start->poly_contact.find(g);
            return poly != start->poly.end() && contacts != start->poly_contact.end() &&
                   poly->second.size() == height && contacts->second.size() == height;
        });
        if (!fits(start->metal) || !fits(start->metal2) || !fits(start->via) || !gates_fit || start->nets != m.nets)
            throw SolveError("the routing in hand of " + cell.name + " does not fit its grid and nets");
        z3::expr_vector held(context);
        for (auto literal : assumptions) held.push_back(literal);
        auto hold = [&](const z3::expr &literal, bool on) {
            if (!literal.is_false() && !literal.is_true()) held.push_back(on ? literal : !literal);
        };
        auto hold_nodes = [&](const Node &node, int net) {
            for (int k = 0; k < m.net_count; ++k) hold(node.net[k], k == net);
        };
        for (int c = 1; c < m.columns; ++c)
            for (int j = 0; j <= tracks; ++j) {
                hold_nodes(m.metal[c][j], start->metal[c][j]);
                if (j == 0 || j == tracks) continue;
                if (with_metal2) {
                    hold_nodes(m.metal2[c][j], start->metal2[c][j]);
                    hold(m.via[c][j], start->via[c][j]);
                }
                for (int k = 0; k < m.net_count; ++k) {
                    auto pin = start->pins.find(m.nets[k]);
                    hold(m.pin[c][j][k], pin != start->pins.end() && pin->second == std::make_pair(c, j));
                }
            }
        for (int g : m.gate_columns)
            for (int j = 0; j <= tracks; ++j) {
                hold_nodes(m.poly[g][j], start->poly.at(g)[j]);
                hold(m.contact[g][j], start->poly_contact.at(g)[j]);
            }
        phase_count = limits.rlimit;
        auto verdict = solve_connected(held, limits.cut_rounds);
        if (verdict == z3::unknown)
            throw LimitReached("routing of " + cell.name + " in hand was not checked within its resource limit of " +
                                   std::to_string(limits.rlimit) + " rlimit units (" + solver.reason_unknown() + ")",
                               rlimit_count(solver.statistics()));
        if (verdict == z3::unsat)
            throw SolveError("the routing model of " + cell.name + " refuses the routing in hand that it gave");
    }
    phase_count = limits.rlimit / 2.0;
    auto verdict = start ? z3::sat : z3::unknown;
    if (!start) {
        kept_assumptions.push_back(spread);
        verdict = solve_connected(kept_assumptions, limits.cut_rounds / 2);
    }
    bool spread_core = false;
    if (verdict == z3::unsat) {
        auto core = solver.unsat_core();
        for (unsigned k = 0; k < core.size(); ++k) spread_core = spread_core || z3::eq(core[k], spread);
    }
    if (!start && (verdict == z3::unknown || spread_core)) {
        kept_assumptions = z3::expr_vector(context);
        for (auto literal : assumptions) kept_assumptions.push_back(literal);
        phase_count = limits.rlimit;
        verdict = solve_connected(kept_assumptions, limits.cut_rounds);
    }
    if (verdict == z3::unknown)
        throw LimitReached("routing of " + cell.name + " ended without a verdict within its resource limit of " +
                               std::to_string(limits.rlimit) + " rlimit units and " + std::to_string(limits.cut_rounds) +
                               " connectivity rounds (" + solver.reason_unknown() + ")",
                           rlimit_count(solver.statistics()));
    if (verdict == z3::unsat) {
        result.rlimit_used = rlimit_count(solver.statistics());
        auto core = solver.unsat_core();
        for (unsigned k = 0; k < core.size(); ++k)
            for (int i = 0; i < items; ++i)
                if (z3::eq(core[k], placed[i])) result.cause.push_back(i);
        return result;
    }

    auto solution = solver.get_model();
    int round_limit = rounds + limits.wiring_rounds;

    // LEAST WIRING
    // Rip up one net at a time with every other net held where it is, and
    // descend first on the count of its Metal2 nodes and Via1, then on the
    // weighted count of its other nodes, poly dearer than Metal1 for its
    // sheet resistance. A descent ends where no cheaper wiring of the net
    // exists or its budget of rounds or rlimit units is spent, and keeps
    // the cheapest connected routing found, which is legal either way. Nets
    // with the most Metal2 go first, and with Metal2 each descent bisects,
    // because a first routing on two metals holds far more to take away.
    struct Charged {
        z3::expr literal;
        int weight;
        int net;   // -1 for a poly contact, charged to every net
        z3::expr value;   // what the literal stands for, read from a solution
    };
    std::vector<Charged> charged;
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j)
            if (!contact_nodes.count({c, j}))
                for (int k = 0; k < m.net_count; ++k)
                    if (!m.metal[c][j].net[k].is_false()) charged.push_back({m.metal[c][j].net[k], metal_weight, k, m.metal[c][j].net[k]});
    for (int g : m.gate_columns)
        for (int j = 1; j < tracks; ++j) {
            for (int k = 0; k < m.net_count; ++k)
                if (!m.poly[g][j].net[k].is_false()) charged.push_back({m.poly[g][j].net[k], poly_weight, k, m.poly[g][j].net[k]});
            if (!m.contact[g][j].is_false()) charged.push_back({m.contact[g][j], contact_weight, -1, m.contact[g][j]});
        }

    std::vector<Charged> charged2;   // Metal2 and Via1, by count
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j)
            for (int k = 0; k < m.net_count; ++k) {
                if (m.metal2[c][j].net[k].is_false()) continue;
                charged2.push_back({m.metal2[c][j].net[k], 1, k, m.metal2[c][j].net[k]});
                if (m.via[c][j].is_false()) continue;
                // Held literals must be constants, so the Via1 of each net gets its own.
                z3::expr own = context.bool_const(("vn" + std::to_string(c) + "_" + std::to_string(j) + "_" +
                                                   std::to_string(k)).c_str());
                z3::expr both = m.via[c][j] && m.metal2[c][j].net[k];
                solver.add(own == both);
                charged2.push_back({own, 1, k, both});
            }

    phase_start = rlimit_count(solver.statistics());
    phase_count = std::min(static_cast<double>(limits.wiring_rlimit), limits.rlimit - phase_start);
    // Reading a solution with the evaluator and adding a bound spend count
    // too, so neither is done once the phase's count is spent, and a
    // constant's value is looked up instead. A constant that the solution
    // leaves out is false.
    auto constant_value = [](const z3::model &model, const z3::expr &literal) {
        if (!literal.is_app() || literal.num_args() != 0) return model.eval(literal, true).is_true();
        if (literal.is_true() || literal.is_false()) return literal.is_true();
        z3::func_decl decl = literal.decl();
        if (!model.has_interp(decl)) return false;
        return model.get_const_interp(decl).is_true();
    };
    auto phase_spent = [&]() { return phase_count - (rlimit_count(solver.statistics()) - phase_start) < 1; };

    // Descends on one net's share of a list, every other literal held.
    auto descend = [&](int net, const std::vector<Charged> &own_list, bool bisect) {
        if (phase_spent()) return;
        z3::expr_vector terms(context), held(context);
        for (auto literal : kept_assumptions) held.push_back(literal);
        std::vector<int> weights;
        int cost = 0;
        for (auto *list : {&charged, &charged2})
            for (auto &entry : *list) {
                bool on = solution.eval(entry.value, true).is_true();
                if (list == &own_list && (entry.net == net || entry.net < 0)) {
                    terms.push_back(entry.literal);
                    weights.push_back(entry.weight);
                    if (on) cost += entry.weight;
                } else {
                    held.push_back(on ? entry.literal : !entry.literal);
                }
            }
        int least = 0;
        while (cost > least && !phase_spent()) {
            // The bound lives in its own scope so that spent bounds do not
            // pile up in the solver; the cuts found under it hold everywhere
            // and are added again after the pop.
            int bound = bisect ? (least + cost - 1) / 2 : cost - 1;
            solver.push();
            solver.add(z3::pble(terms, weights.data(), bound));
            scoped_cuts.clear();
            auto verdict = solve_connected(held, round_limit);
            if (verdict == z3::sat) solution = solver.get_model();
            // Once the phase's count is spent no check follows, so the scope
            // may stay: taking it out would spend count past the phase.
            if (phase_spent()) break;
            solver.pop();
            for (auto &cut : scoped_cuts) solver.add(cut);
            if (verdict == z3::unsat && bisect) {
                least = bound + 1;
                continue;
            }
            if (verdict != z3::sat) break;
            cost = 0;
            for (unsigned k = 0; k < terms.size(); ++k)
                if (constant_value(solution, terms[k])) cost += weights[k];
        }
    };
    auto metal2_count = [&](int net) {
        int count = 0;
        for (auto &entry : charged2)
            if (entry.net == net && solution.eval(entry.value, true).is_true()) ++count;
        return count;
    };
    // PRUNING
    // A first routing holds loops that no constraint asks for. Each net is
    // cut back to a least spanning tree of what it holds, Metal2 dearest,
    // less every end that is no terminal, and the result is taken where the
    // model accepts it with every other literal held.
    auto literal_of_edge = [&](int a, int b) -> z3::expr {
        auto &va = graph.vertices[a], &vb = graph.vertices[b];
        if (va.metal2 != vb.metal2) return m.via[va.column][va.track];
        if (va.poly != vb.poly && va.gate < 0 && vb.gate < 0) return m.contact[va.column][va.track];
        return context.bool_val(true);
    };
    auto prune = [&](int net) {
        if (phase_spent()) return;
        NetPieces pieces(m, geometry, graph, solution, net);
        const int count = static_cast<int>(graph.vertices.size());
        std::vector<bool> fixed(count, false);   // kept whatever the tree
        for (auto &terminal : graph.terminals[net]) fixed[terminal.vertex] = true;
        for (int v = 0; v < count; ++v) {
            auto &vertex = graph.vertices[v];
            if (vertex.gate >= 0 || (!vertex.poly && !vertex.metal2 && m.rail(vertex.track))) fixed[v] = true;
            if (pieces.member[v] && graph.pin_vertex[v] && solution.eval(pin_literal(m, vertex, net), true).is_true())
                fixed[v] = true;
        }
        struct Edge {
            int weight, a, b;
        };
        std::vector<Edge> edges;
        for (int v = 0; v < count; ++v)
            for (auto &[next, condition] : graph.edges[v]) {
                if (next <= v || !pieces.member[v] || !pieces.member[next]) continue;
                if (!solution.eval(condition, true).is_true()) continue;
                auto &va = graph.vertices[v], &vb = graph.vertices[next];
                int weight = va.metal2 || vb.metal2 ? 100 : va.poly || vb.poly ? poly_weight : metal_weight;
                edges.push_back({weight, v, next});
            }
        std::stable_sort(edges.begin(), edges.end(), [](const Edge &x, const Edge &y) { return x.weight < y.weight; });
        std::vector<int> parent(count);
        for (int v = 0; v < count; ++v) parent[v] = v;
        std::function<int(int)> root = [&](int v) { return parent[v] == v ? v : parent[v] = root(parent[v]); };
        std::vector<std::vector<int>> tree(count);
        for (auto &edge : edges) {
            int ra = root(edge.a), rb = root(edge.b);
            if (ra == rb) continue;
            parent[ra] = rb;
            tree[edge.a].push_back(edge.b);
            tree[edge.b].push_back(edge.a);
        }
        std::vector<bool> keep(count, false);
        for (int v = 0; v < count; ++v) keep[v] = pieces.member[v];
        std::vector<int> degree(count, 0);
        for (int v = 0; v < count; ++v) degree[v] = static_cast<int>(tree[v].size());
        std::vector<int> leaves;
        for (int v = 0; v < count; ++v)
            if (keep[v] && !fixed[v] && degree[v] <= 1) leaves.push_back(v);
        while (!leaves.empty()) {
            int v = leaves.back();
            leaves.pop_back();
            if (!keep[v]) continue;
            keep[v] = false;
            for (int next : tree[v])
                if (keep[next] && --degree[next] <= 1 && !fixed[next]) leaves.push_back(next);
        }
        std::set<std::pair<int, int>> kept_edges;
        for (int v = 0; v < count; ++v)
            for (int next : tree[v])
                if (keep[v] && keep[next]) kept_edges.insert({std::min(v, next), std::max(v, next)});

        // Hold every literal: this net's at the tree, all others as they are.
        // Where the model refuses the tree, which may leave a wire under
        // M1.d, the net may take any part of the tree and of what it held
        // within two nodes of it.
        std::vector<bool> halo = keep;
        for (int step = 0; step < 2; ++step) {
            auto grown = halo;
            for (int v = 0; v < count; ++v)
                if (halo[v])
                    for (auto &[next, condition] : graph.edges[v])
                        if (pieces.member[next] && solution.eval(condition, true).is_true()) grown[next] = true;
            halo = grown;
        }
        for (bool exact : {true, false}) {
            z3::expr_vector held(context);
            for (auto literal : kept_assumptions) held.push_back(literal);
            auto hold = [&](const z3::expr &literal, bool on) {
                if (!literal.is_false() && !literal.is_true()) held.push_back(on ? literal : !literal);
            };
            for (int v = 0; v < count; ++v) {
                auto &vertex = graph.vertices[v];
                if (vertex.gate >= 0) continue;
                for (int k = 0; k < m.net_count; ++k) {
                    z3::expr literal = vertex_literal(m, geometry, vertex, k);
                    if (k == net && !exact && halo[v]) continue;
                    hold(literal, k == net ? keep[v] : solution.eval(literal, true).is_true());
                }
            }
            for (int v = 0; v < count; ++v)
                for (auto &[next, condition] : graph.edges[v]) {
                    if (next <= v) continue;
                    z3::expr literal = literal_of_edge(v, next);
                    if (literal.is_true() || literal.is_false()) continue;
                    bool ours = pieces.member[v] && pieces.member[next];
                    if (ours && !exact && halo[v] && halo[next]) continue;
                    hold(literal, ours ? kept_edges.count({v, next}) > 0 : solution.eval(literal, true).is_true());
                }
            for (int c = 1; c < m.columns; ++c)
                for (int j = 1; j < tracks; ++j)
                    for (int k = 0; k < m.net_count; ++k) {
                        z3::expr literal = m.pin[c][j][k];
                        hold(literal, solution.eval(literal, true).is_true());
                    }
            if (solve_connected(held, round_limit) == z3::sat) {
                solution = solver.get_model();
                return;
            }
        }
    };
    if (limits.wiring_rlimit > 0)
        for (int net = 0; net < m.net_count; ++net) prune(net);

    for (int pass = 0; pass < wiring_passes && limits.wiring_rlimit > 0 && !phase_spent(); ++pass) {
        std::vector<int> order, counts;
        for (int net = 0; net < m.net_count; ++net) {
            order.push_back(net);
            counts.push_back(metal2_count(net));
        }
        std::stable_sort(order.begin(), order.end(), [&](int a, int b) { return counts[a] > counts[b]; });
        for (int net : order) {
            if (counts[net] > 0) descend(net, charged2, true);
            descend(net, charged, with_metal2);
        }
    }
    result.rlimit_used = rlimit_count(solver.statistics());
    if (limits.wiring_rlimit > 0) result.wiring = phase_spent() ? WiringEnd::spent : WiringEnd::whole;
    auto net_of = [&](const Node &node) {
        for (int k = 0; k < m.net_count; ++k)
            if (solution.eval(node.net[k], true).is_true()) return k;
        return -1;
    };

    // LOOSE PIECES
    // A piece of a net that joins none of its terminals is dropped, because
    // the model asks only that the terminals be joined.
    std::vector<bool> kept(graph.vertices.size(), false);
    for (int net = 0; net < m.net_count; ++net) {
        NetPieces pieces(m, geometry, graph, solution, net);
        for (auto &terminal : graph.terminals[net])
            if (pieces.piece[terminal.vertex] < 0) pieces.grow(terminal.vertex);
        for (size_t v = 0; v < kept.size(); ++v)
            if (pieces.piece[v] >= 0) kept[v] = true;
    }

    // REDUNDANT METAL2
    // A run of Metal2 between its Via1 whose net stays joined without it is
    // removed, longest first. Taking metal away breaks no spacing, and the
    // Metal1 area was met by wires alone.
    for (int net = 0; net < m.net_count; ++net) {
        NetPieces pieces(m, geometry, graph, solution, net);
        std::vector<bool> member(graph.vertices.size());
        for (size_t v = 0; v < member.size(); ++v) member[v] = pieces.member[v] && kept[v];
        std::vector<int> ends;
        for (auto &terminal : graph.terminals[net]) ends.push_back(terminal.vertex);
        for (size_t v = 0; v < member.size(); ++v)
            if (member[v] && graph.pin_vertex[v] && solution.eval(pin_literal(m, graph.vertices[v], net), true).is_true())
                ends.push_back(static_cast<int>(v));
        if (ends.empty()) continue;
        auto reached = [&]() {
            std::vector<bool> seen(member.size(), false);
            std::vector<int> stack{ends.front()};
            seen[ends.front()] = true;
            while (!stack.empty()) {
                int v = stack.back();
                stack.pop_back();
                for (auto &[next, condition] : graph.edges[v])
                    if (member[next] && !seen[next] && solution.eval(condition, true).is_true()) {
                        seen[next] = true;
                        stack.push_back(next);
                    }
            }
            return seen;
        };
        auto joined = [&]() {
            auto seen = reached();
            return std::all_of(ends.begin(), ends.end(), [&](int v) { return seen[v]; });
        };
        std::vector<std::vector<int>> runs;
        for (size_t v = 0; v < member.size(); ++v) {
            auto &vertex = graph.vertices[v];
            if (!member[v] || !vertex.metal2) continue;
            bool continues = false;
            for (auto &[next, condition] : graph.edges[v]) {
                auto &other = graph.vertices[next];
                continues = continues || (member[next] && other.metal2 && other.column == vertex.column - 1);
            }
            if (continues) continue;
            std::vector<int> run{static_cast<int>(v)};
            for (bool more = true; more;) {
                more = false;
                for (auto &[next, condition] : graph.edges[run.back()]) {
                    auto &other = graph.vertices[next];
                    if (member[next] && other.metal2 && other.column == graph.vertices[run.back()].column + 1) {
                        run.push_back(next);
                        more = true;
                        break;
                    }
                }
            }
            runs.push_back(run);
        }
        std::sort(runs.begin(), runs.end(), [](const std::vector<int> &a, const std::vector<int> &b) { return a.size() > b.size(); });
        for (auto &run : runs) {
            for (int v : run) member[v] = false;
            if (joined()) {
                for (int v : run) kept[v] = false;
            } else {
                for (int v : run) member[v] = true;
            }
        }
        // What a removed run leaves apart from the ends, such as the Metal1
        // under its Via1, is a loose piece too.
        auto seen = reached();
        for (size_t v = 0; v < member.size(); ++v)
            if (member[v] && !seen[v]) kept[v] = false;
    }

    result.status = RouteStatus::routed;
    result.routing.nets = m.nets;
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j)
            for (int k = 0; k < m.net_count; ++k)
                if (!m.pin[c][j][k].is_false() && solution.eval(m.pin[c][j][k], true).is_true())
                    result.routing.pins[m.nets[k]] = {c, j};
    result.routing.metal.assign(m.columns, std::vector<int>(tracks + 1, -1));
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) result.routing.metal[c][j] = net_of(m.metal[c][j]);
    for (int g : m.gate_columns) {
        auto &poly = result.routing.poly[g];
        auto &contacts = result.routing.poly_contact[g];
        for (int j = 0; j <= tracks; ++j) {
            poly.push_back(net_of(m.poly[g][j]));
            contacts.push_back(solution.eval(m.contact[g][j], true).is_true());
        }
    }
    result.routing.metal2.assign(m.columns, std::vector<int>(tracks + 1, -1));
    result.routing.via.assign(m.columns, std::vector<bool>(tracks + 1, false));
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            result.routing.metal2[c][j] = net_of(m.metal2[c][j]);
            result.routing.via[c][j] = solution.eval(m.via[c][j], true).is_true();
        }
    result.found = result.routing;
    for (size_t v = 0; v < kept.size(); ++v) {
        auto &vertex = graph.vertices[v];
        if (kept[v] || vertex.gate >= 0) continue;
        if (vertex.metal2) {
            result.routing.metal2[vertex.column][vertex.track] = -1;
            result.routing.via[vertex.column][vertex.track] = false;
            continue;
        }
        if (!vertex.poly) {
            result.routing.metal[vertex.column][vertex.track] = -1;
            result.routing.via[vertex.column][vertex.track] = false;
            continue;
        }
        result.routing.poly[vertex.column][vertex.track] = -1;
        result.routing.poly_contact[vertex.column][vertex.track] = false;
    }
    return result;
}

}  // namespace

// Metal1 alone is tried first, on the whole count, so that a cell that
// routes in Metal1 keeps a Metal1 routing. Metal2 is added only where
// Metal1 alone is proven unroutable, on what is left of the count.
RouteResult route_cell(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                       const SolverLimits &limits) {
    auto first = route_layers(row, cell, geometry, limits, false, nullptr);
    if (first.status == RouteStatus::routed) return first;
    SolverLimits second = limits;
    double left = limits.rlimit - first.rlimit_used;
    if (left < 1)
        throw LimitReached("routing of " + cell.name + " spent its count of " + std::to_string(limits.rlimit) +
                               " rlimit units on Metal1 alone",
                           first.rlimit_used);
    second.rlimit = static_cast<unsigned>(left);
    try {
        auto result = route_layers(row, cell, geometry, second, true, nullptr);
        result.rlimit_used += first.rlimit_used;
        return result;
    } catch (const LimitReached &limit) {
        throw LimitReached(limit.what(), limit.spent + first.rlimit_used);
    }
}

// The routing in hand keeps its layers: Metal2 is modelled only where it
// holds Metal2 or Via1.
RouteResult polish_routing(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                           const SolverLimits &limits, const Routing &start) {
    bool with_metal2 = false;
    for (auto &column : start.metal2)
        with_metal2 = with_metal2 || std::any_of(column.begin(), column.end(), [](int net) { return net >= 0; });
    for (auto &column : start.via)
        with_metal2 = with_metal2 || std::any_of(column.begin(), column.end(), [](bool via) { return via; });
    return route_layers(row, cell, geometry, limits, with_metal2, &start);
}

}  // namespace ovs
