#include "route/model.h"

#include <tuple>

namespace ovs::routing {

z3::expr vertex_literal(Model &m, const Geometry &geometry, const Vertex &vertex, int net) {
    if (vertex.gate >= 0) return m.context.bool_val(m.index(geometry.gates[vertex.gate].net) == net);
    if (vertex.poly) return m.poly.at(vertex.column)[vertex.track].net[net];
    if (vertex.metal2) return m.metal2[vertex.column][vertex.track].net[net];
    return m.metal[vertex.column][vertex.track].net[net];
}

z3::expr pin_literal(Model &m, const Vertex &vertex, int net) {
    if (vertex.gate >= 0 || vertex.poly || vertex.metal2) return m.context.bool_val(false);
    return m.pin[vertex.column][vertex.track][net];
}

Graph build_graph(Model &m, const Geometry &geometry) {
    Graph graph;
    std::map<std::tuple<int, int, int>, int> index;   // layer (0 Metal1, 1 poly, 2 Metal2), column, track
    auto add_vertex = [&](Vertex vertex) {
        graph.vertices.push_back(vertex);
        graph.edges.emplace_back();
        return static_cast<int>(graph.vertices.size()) - 1;
    };
    auto join = [&](int a, int b, const z3::expr &condition) {
        graph.edges[a].emplace_back(b, condition);
        graph.edges[b].emplace_back(a, condition);
    };
    const int tracks = m.row.tracks;
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) index[{0, c, j}] = add_vertex({c, j, false, -1});
    for (int g : m.gate_columns)
        for (int j = 0; j <= tracks; ++j) index[{1, g, j}] = add_vertex({g, j, true, -1});
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j)
            if (!m.used2[c][j].is_false()) index[{2, c, j}] = add_vertex({c, j, false, -1, true});

    z3::expr always = m.context.bool_val(true);
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) {
            if (c + 1 < m.columns) join(index[{0, c, j}], index[{0, c + 1, j}], always);
            if (j < tracks) join(index[{0, c, j}], index[{0, c, j + 1}], always);
        }
    for (int g : m.gate_columns)
        for (int j = 0; j <= tracks; ++j) {
            if (j < tracks) join(index[{1, g, j}], index[{1, g, j + 1}], always);
            join(index[{1, g, j}], index[{0, g, j}], m.contact[g][j]);
        }
    for (int c = 1; c < m.columns; ++c)
        for (int j = 0; j <= tracks; ++j) {
            if (!index.count({2, c, j})) continue;
            if (index.count({2, c + 1, j})) join(index[{2, c, j}], index[{2, c + 1, j}], always);
            if (!m.via[c][j].is_false()) join(index[{2, c, j}], index[{0, c, j}], m.via[c][j]);
        }

    graph.terminals.resize(m.net_count);
    for (size_t i = 0; i < geometry.gates.size(); ++i) {
        auto &gate = geometry.gates[i];
        int vertex = add_vertex({gate.column, 0, true, static_cast<int>(i)});
        for (int j = 0; j <= tracks; ++j)
            if (m.poly_pad(gate.column, j).overlaps(gate.poly)) join(vertex, index[{1, gate.column, j}], always);
        graph.terminals[m.index(gate.net)].push_back({vertex, gate.item});
    }
    for (auto &column : geometry.contacts)
        for (int j : column.tracks)
            graph.terminals[m.index(column.net)].push_back({index[{0, column.column, j}], column.item});
    graph.pin_vertex.assign(graph.vertices.size(), false);
    for (int c = 1; c < m.columns; ++c)
        for (int j = 1; j < tracks; ++j)
            for (auto &literal : m.pin[c][j])
                if (!literal.is_false()) graph.pin_vertex[index[{0, c, j}]] = true;
    graph.pin_net.assign(m.net_count, false);
    for (auto &pin : m.pins) graph.pin_net[m.index(pin)] = true;
    graph.terminals[m.ground].push_back({index[{0, 1, 0}], -1});
    graph.terminals[m.power].push_back({index[{0, 1, tracks}], -1});
    return graph;
}

}  // namespace ovs::routing
