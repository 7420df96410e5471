// Place, route and re-solve loop of one cell.
#pragma once

#include "emit/layout.h"
#include "place/place.h"

namespace ovs {

struct GenerateLimits {
    SolverLimits solver;
    int failures_per_width = 8;  // unroutable placements before the cell is widened
    int max_solves = 60;         // placement solves over the whole cell
    bool trace = false;          // print each placement and its outcome on stderr
};

struct GenerateResult {
    CellLayout layout;
    int sites = 0;
    int solves = 0;
    double rlimit_used = 0;
};

// Throws SolveError on a resource limit, on the solve cap and past max_sites.
GenerateResult generate_cell(const RowTemplate &row, const CellSpec &cell, const GenerateLimits &limits);

}  // namespace ovs
