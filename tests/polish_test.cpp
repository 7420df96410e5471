// The routing in hand as the first routing: pruning and least wiring from
// a found routing, the refusals of a routing that does not fit, and the
// reserve that keeps count for it in the width search.
#include "ovgen/generate.h"
#include "route/route.h"
#include "support.h"

using namespace ovs;

namespace {

struct Counts {
    int metal1 = 0, metal2 = 0, via = 0, poly = 0;
};

Counts count(const Routing &routing) {
    Counts counts;
    for (auto &column : routing.metal)
        for (int net : column) counts.metal1 += net >= 0;
    for (auto &column : routing.metal2)
        for (int net : column) counts.metal2 += net >= 0;
    for (auto &column : routing.via)
        for (bool via : column) counts.via += via;
    for (auto &[gate, tracks] : routing.poly)
        for (int net : tracks) counts.poly += net >= 0;
    return counts;
}

std::string text(const Counts &counts) {
    return std::to_string(counts.metal1) + " Metal1, " + std::to_string(counts.metal2) + " Metal2, " +
           std::to_string(counts.via) + " Via1 and " + std::to_string(counts.poly) + " poly nodes";
}

// A node on a signal track of the first column that holds a net in the
// routing, or -1 where there is none.
int first_net_node(const Routing &routing, int &column, int &track) {
    for (size_t c = 1; c < routing.metal.size(); ++c)
        for (size_t j = 1; j + 1 < routing.metal[c].size(); ++j)
            if (routing.metal[c][j] >= 0) {
                column = static_cast<int>(c);
                track = static_cast<int>(j);
                return routing.metal[c][j];
            }
    return -1;
}

}  // namespace

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string cases = check::cases_folder(argc, argv);
        auto rules = Rules::load(check::pdk_root(), check::kit);
        auto row = check::kit_row(rules);

        SolverLimits searching;   // as the width search routes: no wiring
        searching.wiring_rlimit = 0;

        for (auto [name, metal2] : {std::pair{"chain_2", false}, std::pair{"dcvs_resized", true}}) {
            auto cell = read_cell(cases + "/bench/" + name + "/" + name + ".toml");
            cell = with_gate_columns(row, with_tie_columns(row, cell));
            const int sites = metal2 ? 12 : 6;
            auto placed = place_cell(row, cell, 2 * sites, {}, SolverLimits{}, PlaceGoal::shortest);
            CHECK(placed.status == PlaceStatus::placed, name << " is placed at " << sites << " sites");
            if (placed.status != PlaceStatus::placed) continue;
            auto geometry = realise(row, cell, placed.placement);
            auto routed = route_cell(row, cell, geometry, searching);
            CHECK(routed.status == RouteStatus::routed, name << " routes at its first placement with no wiring");
            if (routed.status != RouteStatus::routed) continue;
            auto before = count(routed.found);
            CHECK((before.metal2 > 0) == metal2,
                  name << " routes " << (metal2 ? "on Metal2" : "in Metal1 alone") << ": " << text(before));

            // POLISH
            auto polished = polish_routing(row, cell, geometry, SolverLimits{}, routed.found);
            auto after = count(polished.found);
            CHECK(polished.status == RouteStatus::routed, name << ": the routing in hand is polished");
            CHECK(after.metal2 + after.via <= before.metal2 + before.via,
                  name << " keeps at most the Metal2 and Via1 it had: " << text(before) << " before, " << text(after)
                       << " after");
            CHECK(after.metal1 + after.metal2 + after.poly < before.metal1 + before.metal2 + before.poly,
                  name << " loses nodes: " << text(before) << " before, " << text(after) << " after");
            CHECK(count(polished.routing).metal1 <= after.metal1, name << " draws no node that its found routing lacks");

            // The polished routing is accepted again as a routing in hand.
            auto again = polish_routing(row, cell, geometry, searching, polished.found);
            CHECK(again.status == RouteStatus::routed, name << ": a polished routing is accepted as one in hand");

            // REFUSALS
            Routing moved = routed.found;
            int column = 0, track = 0;
            int net = first_net_node(moved, column, track);
            CHECK(net >= 0, name << " holds a Metal1 node on a signal track");
            if (net >= 0) {
                moved.metal[column][track] = (net + 1) % static_cast<int>(moved.nets.size());
                EXPECT_ERROR(SolveError, std::string(name) + " with one node moved to another net", "refuses",
                             polish_routing(row, cell, geometry, searching, moved));
            }
            Routing narrow = routed.found;
            narrow.metal.pop_back();
            EXPECT_ERROR(SolveError, std::string(name) + " with a column short", "does not fit",
                         polish_routing(row, cell, geometry, searching, narrow));
            Routing viafew = routed.found;
            viafew.via.back().pop_back();
            EXPECT_ERROR(SolveError, std::string(name) + " with a Via1 column a track short", "does not fit",
                         polish_routing(row, cell, geometry, searching, viafew));
            Routing renamed = routed.found;
            renamed.nets.front() += "_other";
            EXPECT_ERROR(SolveError, std::string(name) + " with a net renamed", "does not fit",
                         polish_routing(row, cell, geometry, searching, renamed));
            Routing gateless = routed.found;
            gateless.poly.erase(gateless.poly.begin());
            EXPECT_ERROR(SolveError, std::string(name) + " with a gate column missing", "does not fit",
                         polish_routing(row, cell, geometry, searching, gateless));

            // COUNT
            SolverLimits starved;
            starved.rlimit = 1;
            EXPECT_ERROR(LimitReached, std::string(name) + " polished on a count of 1 unit", "resource limit",
                         polish_routing(row, cell, geometry, starved, routed.found));
        }

        // RESERVE
        // dcvs_thin spends most of its count in the descent, so what is left
        // does not cover a second routing. The routing in hand is polished
        // and the total holds.
        auto thin = read_cell(cases + "/dcvs_thin/dcvs_thin.toml");
        GenerateLimits limits;
        auto result = generate_cell(row, thin, limits);
        int vias = 0;
        for (auto &shape : result.layout.shapes) vias += shape.layer.number == layers::via1.number;
        CHECK(!result.shortened && result.wiring != WiringEnd::none,
              "dcvs_thin keeps the placement in hand and polishes its routing");
        CHECK(result.rlimit_used <= limits.total_rlimit,
              "dcvs_thin spends " << static_cast<long long>(result.rlimit_used) << " of its count of "
                                  << static_cast<long long>(limits.total_rlimit));
        // 34 Via1 at b70d18e, where the routing was kept as found
        CHECK(vias < 34, "dcvs_thin has " << vias << " Via1, under the 34 it kept at b70d18e");
    });
}
