// Settings and counts shared by every z3 model of the generator.
#pragma once

#include <z3++.h>

namespace ovs {

struct SolverLimits {
    unsigned rlimit = 200000000;  // z3 resource units for one check
    unsigned seed = 1;
    int cut_rounds = 4000;        // connectivity rounds to decide one routing
    int wiring_rounds = 2000;     // further rounds to shorten its wiring
    unsigned wiring_rlimit = 20000000;  // z3 resource units for shortening the wiring, 0 for none
    unsigned shorten_rlimit = 20000000; // z3 resource units for shortening a placement
};

// Seeds z3's SMT and SAT engines; call before a context is made.
void seed_solvers(unsigned seed);

// z3's own count of resource units that a solver has spent.
double rlimit_count(const z3::stats &stats);

}  // namespace ovs
