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
    std::vector<std::vector<int>> metal2;       // horizontal Metal2, as metal
    std::vector<std::vector<bool>> via;         // a Via1 joins Metal1 and Metal2 at the node
    std::map<int, std::vector<int>> poly;       // gate column -> track -> net
    std::map<int, std::vector<bool>> poly_contact;
    std::vector<std::string> nets;
    std::map<std::string, std::pair<int, int>> pins;  // net -> column and track of its pad
};

enum class RouteStatus { routed, unroutable };

// How the wiring phase ended: not run, on its count, or with every net at
// its least wiring or its round limit.
enum class WiringEnd { none, spent, whole };

struct RouteResult {
    RouteStatus status = RouteStatus::unroutable;
    Routing routing;
    Routing found;            // the model's routing before loose pieces and redundant Metal2 are dropped
    std::vector<int> cause;   // items whose placement together admits no routing
    double rlimit_used = 0;
    WiringEnd wiring = WiringEnd::none;
};

// Metal1 that the router draws at a node: the wire, the end caps of a
// contact under it, and a pin pad.
enum class NodeShape { wire, cap, pin };
Rect node_shape(const RowTemplate &row, NodeShape shape, int column, int track);

// True where two nodes of different nets with these shapes break M1.b.
bool nodes_clash(const RowTemplate &row, NodeShape a, int column_a, int track_a, NodeShape b, int column_b,
                 int track_b);

// A node on one of the two metals.
struct NodeRef {
    bool metal2 = false;
    int column = 0;
    int track = 0;
    bool operator==(const NodeRef &other) const {
        return metal2 == other.metal2 && column == other.column && track == other.track;
    }
};

// Nodes beside a wire of the keeper bias that must hold VDDH or nothing:
// the tracks above and below on both metals, the other metal over the node,
// and for a vertical Metal1 run the nearest columns that M1.b leaves to
// another net.
std::vector<NodeRef> keeper_neighbours(const RowTemplate &row, const NodeRef &node, bool vertical);
// The Metal1 beside a diffusion contact is fixed by the placement, so
// beside a contact of the keeper bias only the Metal2 nodes are held.
std::vector<NodeRef> keeper_contact_neighbours(const RowTemplate &row, int column, int track);
bool keeper_neighbour_allowed(const CellSpec &cell, const std::string &net);

// Throws LimitReached when a check ends on its count.
RouteResult route_cell(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                       const SolverLimits &limits);

// Takes the found routing of a RouteResult for this geometry as the first
// routing and spends limits.wiring_rlimit on its pruning and least wiring.
// Throws LimitReached when a check ends on its count, and SolveError where
// the model refuses the routing.
RouteResult polish_routing(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                           const SolverLimits &limits, const Routing &start);

}  // namespace ovs
