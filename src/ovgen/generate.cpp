#include "ovgen/generate.h"

#include <algorithm>
#include <iostream>

namespace ovs {

GenerateResult generate_cell(const RowTemplate &row, const CellSpec &description, const GenerateLimits &limits) {
    const CellSpec cell = with_tie_columns(row, description);
    GenerateResult result;
    std::vector<Exclusion> exclusions;
    int sites = 1, failures = 0;
    while (true) {
        if (sites > cell.max_sites)
            throw SolveError(cell.name + ": no routed layout within " + std::to_string(cell.max_sites) + " sites");
        if (result.solves >= limits.max_solves)
            throw SolveError(cell.name + ": " + std::to_string(limits.max_solves) +
                             " placement solves reached without a routed layout");
        ++result.solves;
        int width_units = 2 * sites;
        auto placed = place_cell(row, cell, width_units, exclusions, limits.solver);
        result.rlimit_used += placed.rlimit_used;
        if (placed.status == PlaceStatus::no_placement) {
            ++sites;
            failures = 0;
            continue;
        }

        if (limits.trace) {
            std::cerr << cell.name << ": " << sites << " sites, placement";
            for (size_t i = 0; i < cell.items.size(); ++i)
                std::cerr << " " << cell.items[i].name << "@" << placed.placement.items[i].start
                          << (placed.placement.items[i].flipped ? "f" : "");
            std::cerr << " (" << placed.rlimit_used << " rlimit units)\n";
        }
        auto geometry = realise(row, cell, placed.placement);
        auto routed = route_cell(row, cell, geometry, limits.solver);
        result.rlimit_used += routed.rlimit_used;
        if (limits.trace) std::cerr << cell.name << ": routing took " << routed.rlimit_used << " rlimit units\n";
        if (routed.status == RouteStatus::routed) {
            result.layout = build_layout(row, cell, geometry, routed.routing);
            result.sites = sites;
            return result;
        }

        // Exclude the cause, not the single placement; a failure that no
        // placement causes needs more width.
        if (routed.cause.empty()) {
            ++sites;
            failures = 0;
            continue;
        }
        if (limits.trace) {
            std::cerr << cell.name << ": unroutable, cause";
            for (int item : routed.cause) std::cerr << " " << cell.items[item].name;
            std::cerr << "\n";
        }
        Exclusion exclusion{width_units, {}};
        for (int item : routed.cause) exclusion.fixed.push_back({item, placed.placement.items[item]});
        exclusions.push_back(exclusion);
        if (++failures >= limits.failures_per_width) {
            ++sites;
            failures = 0;
        }
    }
}

}  // namespace ovs
