// Routing model, its connectivity graph and the cuts that join each net.
#pragma once

#include <algorithm>
#include <map>
#include <string>
#include <vector>

#include <z3++.h>

#include "route/route.h"

namespace ovs::routing {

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
    std::vector<std::string> pins;   // signal ports, each on a Metal1 node
    int net_count = 0;
    int columns = 0;
    int ground = 0, power = 1;

    std::vector<std::vector<Node>> metal;           // [column][track]
    std::vector<std::vector<Node>> metal2;          // [column][track], horizontal only
    std::vector<std::vector<z3::expr>> via;         // a Via1 joins the two metals at the node
    std::vector<std::vector<z3::expr>> used2;       // the Metal2 node holds a net
    std::vector<std::vector<z3::expr>> used;        // the node holds a net
    std::vector<std::vector<z3::expr>> capped;      // a contact under the node
    std::vector<std::vector<std::vector<z3::expr>>> pin;  // [column][track][net]: its pin pad is here
    std::vector<int> gate_columns;
    std::map<int, std::vector<Node>> poly;
    std::map<int, std::vector<z3::expr>> contact;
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

    Rect wire(int column, int track) const { return node_shape(row, NodeShape::wire, column, track); }
    Rect pin_pad(int column, int track) const { return node_shape(row, NodeShape::pin, column, track); }
    Rect poly_pad(int column, int track) const {
        Coord x = row.column_x(column), y = row.track_y(track), half = poly_half.at(column);
        return {x - half, y - row.poly_pad_half, x + half, y + row.poly_pad_half};
    }
    // A poly contact takes Cnt.d round it, which is wider than a thin gate.
    Rect contact_pad(int column, int track) const {
        Coord x = row.column_x(column), y = row.track_y(track);
        Coord half = std::max(poly_half.at(column), row.poly_pad_half);
        return {x - half, y - row.poly_pad_half, x + half, y + row.poly_pad_half};
    }
    Rect contact_square(int column, int track) const {
        Coord x = row.column_x(column), y = row.track_y(track);
        return {x - row.contact / 2, y - row.contact / 2, x + row.contact / 2, y + row.contact / 2};
    }
    z3::expr used_of(const Node &node) {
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


// CONNECTIVITY GRAPH
struct Vertex {
    int column = 0;
    int track = 0;
    bool poly = false;
    int gate = -1;   // a gate of a device, else a node
    bool metal2 = false;
};

struct Terminal {
    int vertex = 0;
    int item = -1;   // -1 for a rail
};

struct Graph {
    std::vector<Vertex> vertices;
    std::vector<std::vector<std::pair<int, z3::expr>>> edges;   // neighbour and the literal that joins them
    std::vector<std::vector<Terminal>> terminals;              // for each net
    std::vector<bool> pin_vertex;   // a Metal1 node that may hold a pin pad
    std::vector<bool> pin_net;      // a net with a signal pin
};

z3::expr vertex_literal(Model &m, const Geometry &geometry, const Vertex &vertex, int net);
z3::expr pin_literal(Model &m, const Vertex &vertex, int net);
Graph build_graph(Model &m, const Geometry &geometry);

// Pieces of one net in a solution: each vertex holds the piece grown from
// the first seed that reaches it through the net's own nodes, or -1.
struct NetPieces {
    const Graph &graph;
    const z3::model &solution;
    std::vector<bool> member;
    std::vector<int> piece;
    int count = 0;

    NetPieces(Model &m, const Geometry &geometry, const Graph &g, const z3::model &s, int net)
        : graph(g), solution(s), member(g.vertices.size()), piece(g.vertices.size(), -1) {
        for (size_t v = 0; v < g.vertices.size(); ++v) {
            z3::expr literal = vertex_literal(m, geometry, g.vertices[v], net);
            member[v] = !literal.is_false() && s.eval(literal, true).is_true();
        }
    }
    void grow(int seed) {
        std::vector<int> stack{seed};
        piece[seed] = count;
        while (!stack.empty()) {
            int v = stack.back();
            stack.pop_back();
            for (auto &[next, condition] : graph.edges[v])
                if (member[next] && piece[next] < 0 && solution.eval(condition, true).is_true()) {
                    piece[next] = count;
                    stack.push_back(next);
                }
        }
        ++count;
    }
};

// Cuts for every piece of a net that holds a terminal but not all of them,
// or that holds no pin node where the net has a pin: a wiring that joins
// the piece to what it lacks must use a node of every ring around it.
std::vector<z3::expr> connectivity_cuts(Model &m, const Geometry &geometry, const Graph &graph,
                                        const z3::model &solution, const std::vector<z3::expr> &placed);

}  // namespace ovs::routing
