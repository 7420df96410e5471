// Placement model: order, flip and Activ sharing of the items in their bands.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "geometry/geometry.h"
#include "solver/solver.h"

namespace ovs {

// A partial placement that is known to be unroutable at one width.
struct Exclusion {
    int width_units = 0;
    std::vector<std::pair<int, ItemPlace>> fixed;
};

enum class PlaceStatus { placed, no_placement };

struct PlaceResult {
    PlaceStatus status = PlaceStatus::no_placement;
    Placement placement;
    double rlimit_used = 0;
};

// Throws SolveError when the solver ends on its resource limit.
PlaceResult place_cell(const RowTemplate &row, const CellSpec &cell, int width_units,
                       const std::vector<Exclusion> &exclusions, const SolverLimits &limits);

}  // namespace ovs
