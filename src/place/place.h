// Placement model: order, flip and Activ sharing of the items in their bands.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include <z3++.h>

#include "cell/cell.h"
#include "template/row_template.h"

namespace ovs {

struct SolveError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct SolverLimits {
    unsigned rlimit = 200000000;  // z3 resource units for one check
    unsigned seed = 1;
    int cut_rounds = 4000;        // connectivity rounds to decide one routing
    int wiring_rounds = 2000;     // further rounds to shorten its wiring
    unsigned wiring_rlimit = 20000000;  // z3 resource units for shortening the wiring
};

struct ItemPlace {
    int start = 0;       // column of the first contacted Activ column
    bool flipped = false;
};

struct Placement {
    int width_units = 0;
    std::vector<ItemPlace> items;
};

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

// Seeds z3's SMT and SAT engines; call before a context is made.
void seed_solvers(unsigned seed);

// z3's own count of resource units that a solver has spent.
double rlimit_count(const z3::stats &stats);

// Terminal columns of an item as placed.
struct Column {
    int x = 0;
    std::string net;
    bool gate = false;
    int finger = 0;
};
std::vector<Column> item_columns(const Item &item, const ItemPlace &place);

int edge_units(const RowTemplate &row, BandKind band);

// Throws SolveError when the solver ends on its resource limit.
PlaceResult place_cell(const RowTemplate &row, const CellSpec &cell, int width_units,
                       const std::vector<Exclusion> &exclusions, const SolverLimits &limits);

}  // namespace ovs
