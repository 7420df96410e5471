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
};

enum class RouteStatus { routed, unroutable };

struct RouteResult {
    RouteStatus status = RouteStatus::unroutable;
    Routing routing;
    std::vector<int> cause;   // items whose placement together admits no routing
    double rlimit_used = 0;
};

// Throws SolveError when a check ends on its resource limit.
RouteResult route_cell(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry,
                       const SolverLimits &limits);

}  // namespace ovs
