#include "route/model.h"

namespace ovs::routing {

std::vector<z3::expr> connectivity_cuts(Model &m, const Geometry &geometry, const Graph &graph,
                                        const z3::model &solution, const std::vector<z3::expr> &placed) {
    std::vector<z3::expr> cuts;
    const int count = static_cast<int>(graph.vertices.size());
    for (int net = 0; net < m.net_count; ++net) {
        auto &terminals = graph.terminals[net];
        bool pin = graph.pin_net[net];
        if (terminals.empty() || (terminals.size() < 2 && !pin)) continue;
        NetPieces pieces(m, geometry, graph, solution, net);
        auto &piece = pieces.piece;
        for (auto &terminal : terminals)
            if (piece[terminal.vertex] < 0) pieces.grow(terminal.vertex);
        const int terminal_pieces = pieces.count;

        // The pin pad, where it stands apart from every terminal.
        int pad = -1;
        if (pin)
            for (int v = 0; v < count && pad < 0; ++v) {
                if (!graph.pin_vertex[v]) continue;
                z3::expr literal = pin_literal(m, graph.vertices[v], net);
                if (!literal.is_false() && solution.eval(literal, true).is_true()) pad = v;
            }
        if (pad >= 0 && piece[pad] < 0) pieces.grow(pad);

        // Every ring around piece p holds a node of the net, unless extra.
        auto cut_toward = [&](int p, const std::vector<bool> &target, const z3::expr &guard, const z3::expr &extra) {
            z3::expr border = m.context.bool_val(false);
            for (int v = 0; v < count; ++v) {
                if (piece[v] != p) continue;
                for (auto &[next, condition] : graph.edges[v]) {
                    if (piece[next] == p) continue;
                    z3::expr literal = vertex_literal(m, geometry, graph.vertices[next], net);
                    if (!literal.is_false()) border = border || (literal && condition);
                }
            }
            std::vector<int> distance(count, -1);
            std::vector<int> frontier;
            for (int v = 0; v < count; ++v)
                if (piece[v] == p) {
                    distance[v] = 0;
                    frontier.push_back(v);
                }
            bool reached = false;
            for (int ring = 1; !frontier.empty() && !reached; ++ring) {
                std::vector<int> next_frontier;
                z3::expr crossing = m.context.bool_val(false);
                for (int v : frontier)
                    for (auto &edge : graph.edges[v]) {
                        int next = edge.first;
                        if (distance[next] >= 0) continue;
                        z3::expr literal = vertex_literal(m, geometry, graph.vertices[next], net);
                        if (literal.is_false()) continue;
                        distance[next] = ring;
                        next_frontier.push_back(next);
                        crossing = crossing || literal;
                        if (target[next]) reached = true;
                    }
                if (!reached) cuts.push_back(z3::implies(guard, crossing || extra));
                frontier = next_frontier;
            }
            if (!reached) border = m.context.bool_val(false);
            cuts.push_back(z3::implies(guard, border || extra));
        };
        auto placed_guard = [&](const Terminal &terminal) {
            return terminal.item >= 0 ? placed[terminal.item] : m.context.bool_val(true);
        };

        // PIECES APART
        if (terminal_pieces > 1)
            for (int p = 0; p < terminal_pieces; ++p) {
                const Terminal *inside = nullptr, *outside = nullptr;
                for (auto &terminal : terminals) {
                    if (piece[terminal.vertex] == p && !inside) inside = &terminal;
                    if (piece[terminal.vertex] != p && !outside) outside = &terminal;
                }
                std::vector<bool> target(count, false);
                target[outside->vertex] = true;
                cut_toward(p, target, placed_guard(*inside) && placed_guard(*outside), m.context.bool_val(false));
            }

        // PAD APART
        // A pad that stands apart must reach the first terminal's piece.
        if (pad >= 0 && piece[pad] >= terminal_pieces) {
            std::vector<bool> target(count, false);
            for (int v = 0; v < count; ++v) target[v] = piece[v] == piece[terminals.front().vertex];
            cut_toward(piece[pad], target, pin_literal(m, graph.vertices[pad], net), m.context.bool_val(false));
        }

        // PIN OFF THE NET
        // The pad may also move to a node that the piece already holds.
        if (pin) {
            const Terminal &first = terminals.front();
            int p = piece[first.vertex];
            bool has_pin = false;
            z3::expr inside = m.context.bool_val(false);
            for (int v = 0; v < count; ++v) {
                if (piece[v] != p || !graph.pin_vertex[v]) continue;
                z3::expr literal = pin_literal(m, graph.vertices[v], net);
                if (literal.is_false()) continue;
                has_pin = has_pin || solution.eval(literal, true).is_true();
                inside = inside || literal;
            }
            if (!has_pin) cut_toward(p, graph.pin_vertex, placed_guard(first), inside);
        }
    }
    return cuts;
}

}  // namespace ovs::routing
