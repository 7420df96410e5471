// Routing model: Metal1 and GatPoly on the track grid, with contacts.
#pragma once

#include <map>
#include <string>
#include <vector>

#include "geometry/geometry.h"
#include "solver/solver.h"

namespace ovs {

struct Routing {
    // Net index of each node, -1 where empty; [column][track].
    std::vector<std::vector<int>> metal;
    std::map<int, std::vector<int>> poly;       // gate column -> track -> net
    std::map<int, std::vector<bool>> poly_contact;
    std::vector<std::string> nets;
    std::map<std::string, std::pair<int, int>> pins;  // net -> column and track of its pad
};

enum class RouteStatus { routed, unroutable };

struct RouteResult {
    RouteStatus status = RouteStatus::unroutable;
    Routing routing;
    std::vector<int> cause;   // items whose placement together admits no routing
    double rlimit_used = 0;
};

// Metal1 that the router draws at a node: the wire, the end caps of a
// contact under it, and a pin pad.
enum class NodeShape { wire, cap, pin };
Rect node_shape(const RowTemplate &row, NodeShape shape, int column, int track);

// True where two nodes of different nets with these shapes break M1.b.
bool nodes_clash(const RowTemplate &row, NodeShape a, int column_a, int track_a, NodeShape b, int column_b,
                 int track_b);

// Throws LimitReached when a check ends on its count.
RouteResult route_cell(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                       const SolverLimits &limits);

}  // namespace ovs
