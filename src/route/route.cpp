#include "route/route.h"

#include <algorithm>
#include <set>

#include <z3++.h>

namespace ovs {

namespace {

// One Boolean for each node and net that may occupy it; a net that may not
// is the constant false, so the model holds only what can happen.
struct Node {
    std::vector<z3::expr> net;
};

struct Model {
    z3::context &context;
    const RowTemplate &row;
    const Geometry &geometry;
    std::vector<std::string> nets;
    int net_count = 0;
    int columns = 0;
    int ground = 0, power = 1;

    std::vector<std::vector<Node>> metal;           // [column][track]
    std::vector<std::vector<z3::expr>> metal_depth;
    std::vector<int> gate_columns;
    std::map<int, std::vector<Node>> poly;
    std::map<int, std::vector<z3::expr>> poly_depth, contact;
    std::map<int, Coord> poly_half;
    std::vector<std::pair<z3::expr, int>> constraints;  // with the item that causes it, or -1

    Model(z3::context &c, const RowTemplate &r, const Geometry &g) : context(c), row(r), geometry(g) {}

    int index(const std::string &name) const {
        return static_cast<int>(std::find(nets.begin(), nets.end(), name) - nets.begin());
    }
    bool rail(int track) const { return track == 0 || track == row.tracks; }
    bool on_grid(int column, int track) const {
        return column >= 1 && column < columns && track >= 0 && track <= row.tracks;
    }
    void add(const z3::expr &constraint, int item = -1) { constraints.emplace_back(constraint, item); }

    Rect pad(int column, int track) const {
        Coord x = row.column_x(column), y = row.track_y(track);
        return {x - row.pad_half, y - row.pad_half, x + row.pad_half, y + row.pad_half};
    }
    Rect poly_pad(int column, int track) const {
        Coord x = row.column_x(column), y = row.track_y(track), half = poly_half.at(column);
        return {x - half, y - row.poly_pad_half, x + half, y + row.poly_pad_half};
    }
    Rect contact_square(int column, int track) const {
        Coord x = row.column_x(column), y = row.track_y(track);
        return {x - row.contact / 2, y - row.contact / 2, x + row.contact / 2, y + row.contact / 2};
    }
    unsigned depth_bits = 8;
    z3::expr depth(int column, int track) {
        return rail(track) ? context.bv_val(0, depth_bits) : metal_depth[column][track];
    }
    z3::expr depth_const(const std::string &name) { return context.bv_const(name.c_str(), depth_bits); }
    z3::expr used(const Node &node) {
        z3::expr any = context.bool_val(false);
        for (auto &literal : node.net) any = any || literal;
        return any.simplify();
    }
    // Nodes a and b hold no two different nets.
    void no_clash(const Node &a, const Node &b, int item = -1) {
        for (int k = 0; k < net_count; ++k)
            for (int l = 0; l < net_count; ++l)
                if (k != l && !a.net[k].is_false() && !b.net[l].is_false()) add(!a.net[k] || !b.net[l], item);
    }
    void forbid(Node &node, int keep = -1) {
        for (int k = 0; k < net_count; ++k)
            if (k != keep) node.net[k] = context.bool_val(false);
    }
};

}  // namespace

RouteResult route_cell(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                       const SolverLimits &limits) {
    seed_solvers(limits.seed);
    z3::context context;
    Model m(context, row, geometry);
    m.nets = cell_nets(cell);
    m.net_count = static_cast<int>(m.nets.size());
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
    m.metal_depth.resize(m.columns);
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) {
            Node node = fresh("m", c, j);
            if (m.rail(j)) {
                int rail_net = j == 0 ? m.ground : m.power;
                m.forbid(node, rail_net);
                node.net[rail_net] = context.bool_val(true);
            }
            m.metal[c].push_back(node);
            m.metal_depth[c].push_back(m.depth_const("dm_" + std::to_string(c) + "_" + std::to_string(j)));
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
            m.poly_depth[g].push_back(m.depth_const("dp_" + std::to_string(g) + "_" + std::to_string(j)));
            m.contact[g].push_back(m.rail(j) ? context.bool_val(false)
                                             : context.bool_const(("pc_" + std::to_string(g) + "_" + std::to_string(j)).c_str()));
        }

    // RAILS (M1.b between a node pad and a rail) AND RESERVED TRACKS
    auto routable = routing_tracks(row, cell);
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            if (std::count(routable.begin(), routable.end(), j)) continue;
            Rect pad = m.pad(c, j);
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

    // METAL1 SPACING (M1.b on node pads) AND NOTCHES
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j)
            for (int dc = 0; dc <= 2; ++dc)
                for (int dj = -2; dj <= 2; ++dj) {
                    if (dc == 0 && dj <= 0) continue;
                    int c2 = c + dc, j2 = j + dj;
                    if (!m.on_grid(c2, j2) || m.rail(j2)) continue;
                    if (!closer_than(m.pad(c, j), m.pad(c2, j2), row.metal_space)) continue;
                    Node &a = m.metal[c][j], &b = m.metal[c2][j2];
                    m.no_clash(a, b);
                    bool adjacent = (dc == 0 && std::abs(dj) == 1) || (dc == 1 && dj == 0);
                    if (adjacent) continue;
                    for (int k = 0; k < m.net_count; ++k) {
                        if (a.net[k].is_false() || b.net[k].is_false()) continue;
                        if (dc == 1 && std::abs(dj) == 1)
                            m.add(!a.net[k] || !b.net[k] || m.metal[c2][j].net[k] || m.metal[c][j2].net[k]);
                        else
                            m.add(!a.net[k] || !b.net[k]);
                    }
                }

    // METAL1 AREA (M1.d): a lone pad may be under the minimum area
    Coord pad_side = 2 * row.pad_half;
    if (pad_side * pad_side < row.metal_area)
        for (int c = 1; c < m.columns; ++c)
            for (int j = 1; j < tracks; ++j)
                for (int k = 0; k < m.net_count; ++k) {
                    z3::expr literal = m.metal[c][j].net[k];
                    if (literal.is_false()) continue;
                    z3::expr neighbour = m.metal[c][j - 1].net[k] || m.metal[c][j + 1].net[k];
                    if (c > 1) neighbour = neighbour || m.metal[c - 1][j].net[k];
                    if (c + 1 < m.columns) neighbour = neighbour || m.metal[c + 1][j].net[k];
                    m.add(!literal || neighbour);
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
            m.add(!pc || m.used(p));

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
                bool own_channel = false;
                for (auto &gate : geometry.gates)
                    if (gate.column == g && gate.item == activ.item && pad.overlaps(gate.channel) &&
                        pad.x0 >= gate.poly.x0 && pad.x1 <= gate.poly.x1)
                        own_channel = true;
                if (!own_channel && closer_than(pad, activ.rect, row.poly_activ_space))  // Gat.d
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
                    else m.add(!m.used(p) || !m.used(q));
                }
        }

    // CONNECTIVITY
    // A used node reaches its net's root through nodes of the same net with
    // a smaller depth; the rails are the roots of the supplies.
    std::vector<z3::expr> gate_depth;
    for (size_t i = 0; i < geometry.gates.size(); ++i)
        gate_depth.push_back(m.depth_const("dg_" + std::to_string(i)));
    auto zero = context.bv_val(0, m.depth_bits);
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) m.add(z3::ugt(m.metal_depth[c][j], zero));
    for (int g : m.gate_columns)
        for (int j = 1; j < tracks; ++j) m.add(z3::ugt(m.poly_depth[g][j], zero));

    std::vector<bool> rooted(m.net_count, false);
    rooted[m.ground] = rooted[m.power] = true;
    std::set<std::pair<int, int>> roots;
    std::vector<bool> root_gate(geometry.gates.size(), false);
    for (auto &column : geometry.contacts) {
        int net = m.index(column.net);
        if (rooted[net]) continue;
        for (int j : column.tracks)
            if (!m.rail(j)) {
                roots.insert({column.column, j});
                rooted[net] = true;
                break;
            }
    }
    for (size_t i = 0; i < geometry.gates.size(); ++i) {
        int net = m.index(geometry.gates[i].net);
        if (rooted[net]) continue;
        rooted[net] = true;
        root_gate[i] = true;
    }
    const int steps[4][2] = {{1, 0}, {-1, 0}, {0, 1}, {0, -1}};
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            if (roots.count({c, j})) continue;
            z3::expr d = m.metal_depth[c][j];
            for (int k = 0; k < m.net_count; ++k) {
                z3::expr literal = m.metal[c][j].net[k];
                if (literal.is_false()) continue;
                z3::expr reach = context.bool_val(false);
                for (auto &step : steps) {
                    int c2 = c + step[0], j2 = j + step[1];
                    if (!m.on_grid(c2, j2) || m.metal[c2][j2].net[k].is_false()) continue;
                    reach = reach || (m.metal[c2][j2].net[k] && z3::ult(m.depth(c2, j2), d));
                }
                if (m.poly.count(c)) reach = reach || (m.contact[c][j] && z3::ult(m.poly_depth[c][j], d));
                m.add(!literal || reach);
            }
        }
    for (int g : m.gate_columns)
        for (int j = 1; j < tracks; ++j) {
            z3::expr d = m.poly_depth[g][j];
            for (int k = 0; k < m.net_count; ++k) {
                z3::expr literal = m.poly[g][j].net[k];
                if (literal.is_false()) continue;
                z3::expr reach = m.contact[g][j] && z3::ult(m.metal_depth[g][j], d);
                if (j > 1) reach = reach || (m.poly[g][j - 1].net[k] && z3::ult(m.poly_depth[g][j - 1], d));
                if (j + 1 < tracks) reach = reach || (m.poly[g][j + 1].net[k] && z3::ult(m.poly_depth[g][j + 1], d));
                for (size_t i = 0; i < geometry.gates.size(); ++i) {
                    auto &gate = geometry.gates[i];
                    if (gate.column == g && m.index(gate.net) == k && m.poly_pad(g, j).overlaps(gate.poly))
                        reach = reach || z3::ult(gate_depth[i], d);
                }
                m.add(!literal || reach);
            }
        }
    for (size_t i = 0; i < geometry.gates.size(); ++i) {
        auto &gate = geometry.gates[i];
        int net = m.index(gate.net);
        if (root_gate[i]) {
            m.add(gate_depth[i] == zero);
            continue;
        }
        z3::expr reach = context.bool_val(false);
        for (int j = 1; j < tracks; ++j)
            if (m.poly_pad(gate.column, j).overlaps(gate.poly))
                reach = reach || (m.poly[gate.column][j].net[net] && z3::ult(m.poly_depth[gate.column][j], gate_depth[i]));
        m.add(reach, gate.item);
    }

    // PINS: a signal pin covers a Metal1 node on the Metal2 track grid
    std::vector<std::string> signals = cell.inputs;
    signals.insert(signals.end(), cell.outputs.begin(), cell.outputs.end());
    for (auto &pin : signals) {
        int net = m.index(pin);
        z3::expr reachable = context.bool_val(false);
        for (int c = 2; c < m.columns; c += 2)
            for (int j = 1; j < tracks; ++j) reachable = reachable || m.metal[c][j].net[net];
        m.add(reachable);
    }

    // FEASIBILITY WITH CAUSES
    std::vector<z3::expr> literals;
    for (int i = 0; i < items; ++i) literals.push_back(context.bool_const(("placed_" + cell.items[i].name).c_str()));
    z3::params params(context);
    params.set("rlimit", limits.rlimit);
    z3::solver solver(context, "QF_BV");
    solver.set(params);
    for (auto &[constraint, item] : m.constraints)
        solver.add(item < 0 ? constraint : z3::implies(literals[item], constraint));
    z3::expr_vector assumptions(context);
    for (auto &literal : literals) assumptions.push_back(literal);

    RouteResult result;
    auto verdict = solver.check(assumptions);
    result.rlimit_used = rlimit_count(solver.statistics());
    if (verdict == z3::unknown)
        throw SolveError("routing of " + cell.name + " ended on the resource limit of " + std::to_string(limits.rlimit) +
                         " rlimit units (" + solver.reason_unknown() + ")");
    if (verdict == z3::unsat) {
        auto core = solver.unsat_core();
        for (unsigned k = 0; k < core.size(); ++k)
            for (int i = 0; i < items; ++i)
                if (z3::eq(core[k], literals[i])) result.cause.push_back(i);
        return result;
    }

    // LEAST WIRING
    // Start from the feasible wiring and drop one node or poly contact at a
    // time while a routing remains; each check is bounded by the count of
    // literals the first model holds, not by an optimiser.
    auto first = solver.get_model();
    z3::solver cleaner(context, "QF_BV");
    cleaner.set(params);
    for (auto &[constraint, item] : m.constraints) cleaner.add(constraint);
    std::vector<z3::expr> removable;
    auto consider = [&](const z3::expr &literal) {
        if (literal.is_false()) return;
        if (first.eval(literal, true).is_true()) removable.push_back(literal);
        else cleaner.add(!literal);
    };
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j) {
            if (contact_nodes.count({c, j})) continue;
            for (auto &literal : m.metal[c][j].net) consider(literal);
        }
    for (int g : m.gate_columns)
        for (int j = 1; j < tracks; ++j) {
            for (auto &literal : m.poly[g][j].net) consider(literal);
            consider(m.contact[g][j]);
        }
    auto verdict_clean = cleaner.check();
    for (auto &literal : removable) {
        z3::expr_vector without(context);
        without.push_back(!literal);
        verdict_clean = cleaner.check(without);
        if (verdict_clean == z3::sat) cleaner.add(!literal);
        else if (verdict_clean == z3::unknown) break;
    }
    if (verdict_clean != z3::unknown) verdict_clean = cleaner.check();
    result.rlimit_used = rlimit_count(cleaner.statistics()) + result.rlimit_used;
    if (verdict_clean != z3::sat)
        throw SolveError("wiring clean-up of " + cell.name + " ended without a result within " +
                         std::to_string(limits.rlimit) + " rlimit units");
    auto solution = cleaner.get_model();
    auto net_of = [&](const Node &node) {
        for (int k = 0; k < m.net_count; ++k)
            if (solution.eval(node.net[k], true).is_true()) return k;
        return -1;
    };

    result.status = RouteStatus::routed;
    result.routing.nets = m.nets;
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
    return result;
}

}  // namespace ovs
