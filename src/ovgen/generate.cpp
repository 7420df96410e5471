#include "ovgen/generate.h"

#include <algorithm>
#include <iostream>
#include <limits>
#include <optional>

namespace ovs {

namespace {

struct InHand {
    Placement placement;
    Geometry geometry;
    Routing routing;
    Routing found;   // what the routing model gave, before loose pieces and redundant Metal2 are dropped
    double route_rlimit = 0;   // what its routing spent
};

enum class Outcome { routed, infeasible, undecided };

}  // namespace

GenerateResult generate_cell(const RowTemplate &row, const CellSpec &description, const GenerateLimits &limits) {
    const CellSpec cell = with_gate_columns(row, with_tie_columns(row, description));
    GenerateResult result;
    auto width = count_width(row, cell);
    result.bound_sites = static_cast<int>(ceil_div(width.bound, 2));
    int proven_low = result.bound_sites - 1;   // every width up to here is infeasible

    // COUNTS
    // Every check takes the smaller of its own count and what is left of
    // the cell's total.
    auto budget = [&](double cap) {
        double left = std::min({cap, limits.total_rlimit - result.rlimit_used,
                                static_cast<double>(std::numeric_limits<unsigned>::max())});
        return static_cast<unsigned>(std::max(0.0, left));
    };
    auto solver_limits = [&](double cap, bool final) {
        SolverLimits solver = limits.solver;
        solver.rlimit = budget(cap);
        if (solver.rlimit == 0)
            throw LimitReached(cell.name + ": the count of " + std::to_string(static_cast<long long>(limits.total_rlimit)) +
                                   " rlimit units for the cell is spent (resource limit)",
                               0);
        solver.wiring_rlimit = final ? budget(limits.solver.wiring_rlimit) : 0;
        solver.shorten_rlimit = budget(final ? limits.solver.shorten_rlimit : limits.search_shorten_rlimit);
        return solver;
    };
    auto trace_placement = [&](int sites, const Placement &placement) {
        if (!limits.trace) return;
        std::cerr << cell.name << ": " << sites << " sites, placement";
        for (size_t i = 0; i < cell.items.size(); ++i)
            std::cerr << " " << cell.items[i].name << "@" << placement.items[i].start
                      << (placement.items[i].flipped ? "f" : "");
        std::cerr << "\n";
    };

    // Places and routes at one width until a routing is found, the width is
    // proven infeasible, or failures_per_width placements did not route.
    std::vector<Exclusion> exclusions;
    auto attempt = [&](int sites, double cap, int &solves_left, std::optional<InHand> &found) {
        int failures = 0;
        while (solves_left > 0) {
            --solves_left;
            ++result.solves;
            int width_units = 2 * sites;
            try {
                auto placed = place_cell(row, cell, width_units, exclusions, solver_limits(cap, false), PlaceGoal::shortest);
                result.rlimit_used += placed.rlimit_used;
                // Only a width with no legal placement at all is proven to
                // fail; the exclusions rest on unsat cores that need not name
                // every item whose geometry they depend on.
                if (placed.status == PlaceStatus::no_placement) {
                    bool excluded = std::any_of(exclusions.begin(), exclusions.end(),
                                                [&](const Exclusion &e) { return e.width_units == width_units; });
                    return excluded ? Outcome::undecided : Outcome::infeasible;
                }
                trace_placement(sites, placed.placement);
                auto geometry = realise(row, cell, placed.placement);
                auto routed = route_cell(row, cell, geometry, solver_limits(cap, false));
                result.rlimit_used += routed.rlimit_used;
                if (routed.status == RouteStatus::routed) {
                    found = InHand{placed.placement, geometry, routed.routing, routed.found, routed.rlimit_used};
                    return Outcome::routed;
                }
                if (limits.trace) {
                    std::cerr << cell.name << ": unroutable, cause";
                    for (int item : routed.cause) std::cerr << " " << cell.items[item].name;
                    std::cerr << "\n";
                }
                // Exclude the cause, not the single placement; a failure
                // that no placement causes needs more width.
                if (routed.cause.empty()) return Outcome::undecided;
                Exclusion exclusion{width_units, {}};
                for (int item : routed.cause) exclusion.fixed.push_back({item, placed.placement.items[item]});
                exclusions.push_back(exclusion);
                if (++failures >= limits.failures_per_width) return Outcome::undecided;
            } catch (const LimitReached &limit) {
                result.rlimit_used += limit.spent;
                throw;
            }
        }
        return Outcome::undecided;
    };

    // FIRST LAYOUT
    // Sought at a roomy width and widened one site at a time.
    int sites = std::max(result.bound_sites, static_cast<int>(ceil_div(width.roomy, 2)) + limits.slack_sites);
    std::optional<InHand> hand;
    int ascent_left = limits.max_solves;
    while (!hand) {
        if (sites > cell.max_sites)
            throw SolveError(cell.name + ": no routed layout within " + std::to_string(cell.max_sites) + " sites");
        if (ascent_left <= 0)
            throw SolveError(cell.name + ": " + std::to_string(limits.max_solves) +
                             " placement solves reached without a routed layout");
        auto outcome = attempt(sites, limits.total_rlimit, ascent_left, hand);
        if (outcome == Outcome::infeasible) proven_low = std::max(proven_low, sites);
        if (outcome != Outcome::routed) ++sites;
    }

    // DESCENT
    // Bisection between the widest width known infeasible and the layout in
    // hand. A check that ends on its count, or a spent allowance, stops it
    // and keeps the layout.
    int search_low = proven_low;
    int descent_left = limits.descent_solves;
    try {
        while (sites - search_low > 1 && descent_left > 0) {
            int middle = (search_low + sites) / 2;
            std::optional<InHand> narrower;
            auto outcome = attempt(middle, limits.descent_rlimit, descent_left, narrower);
            if (outcome == Outcome::routed) {
                hand = narrower;
                sites = middle;
            } else {
                search_low = middle;
                if (outcome == Outcome::infeasible) proven_low = std::max(proven_low, middle);
            }
        }
    } catch (const LimitReached &limit) {
        if (limits.trace) std::cerr << cell.name << ": descent stopped: " << limit.what() << "\n";
    }

    // SHORTEST WIRING
    // Where what is left covers what the routing in hand spent, the
    // placement is shortened at the final width and routed again with its
    // wiring shortened. Where that is not tried or does not succeed, the
    // routing in hand is pruned and its wiring shortened on what is left,
    // and where that ends on its count too, it stays as the search found it.
    std::optional<InHand> kept;
    if (limits.total_rlimit - result.rlimit_used < hand->route_rlimit) {
        if (limits.trace) std::cerr << cell.name << ": what is left of the count does not cover a second routing\n";
    } else {
        try {
            ++result.solves;
            auto shortest = place_cell(row, cell, 2 * sites, exclusions, solver_limits(limits.total_rlimit, true),
                                       PlaceGoal::shortest);
            result.rlimit_used += shortest.rlimit_used;
            if (shortest.status == PlaceStatus::placed) {
                trace_placement(sites, shortest.placement);
                auto geometry = realise(row, cell, shortest.placement);
                auto routed = route_cell(row, cell, geometry, solver_limits(limits.total_rlimit, true));
                result.rlimit_used += routed.rlimit_used;
                if (routed.status == RouteStatus::routed) {
                    kept = InHand{shortest.placement, geometry, routed.routing, routed.found, routed.rlimit_used};
                    result.shortened = true;
                    result.wiring = routed.wiring;
                }
            }
        } catch (const LimitReached &limit) {
            result.rlimit_used += limit.spent;
            if (limits.trace) std::cerr << cell.name << ": shortening stopped: " << limit.what() << "\n";
        }
    }
    if (!kept) {
        kept = hand;
        try {
            if (limits.solver.wiring_rlimit > 0) {
                auto polished = polish_routing(row, cell, hand->geometry, solver_limits(limits.total_rlimit, true),
                                               hand->found);
                result.rlimit_used += polished.rlimit_used;
                kept->routing = polished.routing;
                result.wiring = polished.wiring;
            }
        } catch (const LimitReached &limit) {
            result.rlimit_used += limit.spent;
            if (limits.trace) std::cerr << cell.name << ": wiring stopped: " << limit.what() << "\n";
        }
    }

    // The hole and the island are drawn from the placement, so their rules are checked again there.
    auto refusals = region_refusals(row, cell, kept->placement);
    if (!refusals.empty()) {
        std::string text;
        for (auto &refusal : refusals) text += (text.empty() ? "" : "; ") + refusal;
        throw SolveError(cell.name + ": the hole or the island refuses the placement: " + text);
    }

    result.layout = build_layout(row, cell, kept->geometry, kept->routing);
    result.sites = sites;
    result.low_sites = proven_low + 1;
    result.proven = result.low_sites == sites;
    return result;
}

}  // namespace ovs
