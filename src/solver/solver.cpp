#include "solver/solver.h"

namespace ovs {

void seed_solvers(unsigned seed) {
    z3::set_param("smt.random_seed", static_cast<int>(seed));
    z3::set_param("sat.random_seed", static_cast<int>(seed));
}

double rlimit_count(const z3::stats &stats) {
    for (unsigned k = 0; k < stats.size(); ++k)
        if (stats.key(k) == "rlimit count") return stats.is_uint(k) ? stats.uint_value(k) : stats.double_value(k);
    return 0;
}

}  // namespace ovs
