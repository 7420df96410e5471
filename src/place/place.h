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

// Least width of a cell, counted from the same margin and gap terms that
// the placement model adds, and a roomy width with every item on its own Activ.
struct WidthCount {
    int bound = 0;   // units
    int roomy = 0;
};
WidthCount count_width(const RowTemplate &row, const CellSpec &cell);

enum class PlaceGoal { any, shortest };

// Throws SolveError when the first check ends on its resource limit. With
// PlaceGoal::shortest the wire length is then shortened within shorten_rlimit.
PlaceResult place_cell(const RowTemplate &row, const CellSpec &cell, int width_units,
                       const std::vector<Exclusion> &exclusions, const SolverLimits &limits,
                       PlaceGoal goal = PlaceGoal::any);

// Items that the rules of the placement model for the ThickGateOx hole and
// the VDDL island refuse, with the placement's hole and the island drawn
// round its items, each as "NAME breaks RULE".
std::vector<std::string> region_refusals(const RowTemplate &row, const CellSpec &cell, const Placement &placement);

}  // namespace ovs
