// Width search of one cell: a first layout at a roomy width, then a descent towards the counted bound.
#pragma once

#include "emit/layout.h"
#include "place/place.h"

namespace ovs {

struct GenerateLimits {
    SolverLimits solver;                 // seed and rounds; the counts of each check are set here
    double total_rlimit = 200000000;     // z3 resource units for the whole cell
    int failures_per_width = 8;          // unroutable placements before the cell is widened
    int max_solves = 60;                 // placement solves before the first layout
    int slack_sites = 2;                 // routing room over the roomy width
    int descent_solves = 16;             // placement solves of the descent
    unsigned descent_rlimit = 60000000;  // z3 resource units for each check of the descent
    unsigned search_shorten_rlimit = 2000000; // z3 resource units to shorten each trial placement
    bool trace = false;                  // print each placement and its outcome on stderr
};

struct GenerateResult {
    CellLayout layout;
    int sites = 0;
    int bound_sites = 0;    // counted lower bound
    int low_sites = 0;      // narrowest width not ruled out
    bool proven = false;    // no narrower width routes
    int solves = 0;         // placement solves
    double rlimit_used = 0;
    bool shortened = false;  // the placement kept is the shortened one at the final width
    WiringEnd wiring = WiringEnd::none;   // none where the routing is kept as the search found it
};

// Throws SolveError where no layout is in hand: a check that ends on its
// count, the solve cap, or a width past max_sites.
GenerateResult generate_cell(const RowTemplate &row, const CellSpec &cell, const GenerateLimits &limits);

}  // namespace ovs
