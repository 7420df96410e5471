#include <algorithm>

#include "ovgen/generate.h"
#include "support.h"

using namespace ovs;

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string cases = check::cases_folder(argc, argv);
        const std::string cells = cases + "/../../cells";
        auto rules = Rules::load(check::pdk_root(), check::kit);
        auto row = check::kit_row(rules);

        // BOUND FROM THE RULES
        // A contacted Activ column sits half of Act.b plus its contact reach
        // from the side, two unshared Activ keep Act.b between their reaches,
        // and a one-finger transistor spans four columns.
        const Coord unit = row.unit;
        const Coord reach = rules.nm("Cnt_a") / 2 + rules.nm("Cnt_c");
        const int margin = static_cast<int>(ceil_div(rules.nm("Act_b") / 2 + reach, unit));
        const int apart = static_cast<int>(ceil_div(rules.nm("Act_b") + 2 * reach, unit));
        CHECK(margin == 2 && apart == 3, "from the rules: side margin " << margin << " columns, unshared gap " << apart);

        auto pair = read_cell(cases + "/inverter_pair/inverter_pair.toml");
        int shared = 2 * margin + 2 * 4;
        CHECK(count_width(row, pair).bound == shared,
              "inverter_pair bound is " << count_width(row, pair).bound << " columns, counted from the rules " << shared);
        auto unshared = read_cell(cases + "/unshared_pair/unshared_pair.toml");
        int separate = 2 * margin + 2 * 4 + apart;
        CHECK(count_width(row, unshared).bound == separate,
              "unshared_pair bound is " << count_width(row, unshared).bound << " columns, counted from the rules " << separate);

        // Three inverters: each nMOS can share only its VSS end, so at most
        // one of the two neighbouring pairs shares and the other keeps Act.b.
        auto chain = read_cell(cases + "/inverter_chain/inverter_chain.toml");
        int ends = 2 * margin + 3 * 4 + apart;
        CHECK(count_width(row, chain).bound == ends,
              "inverter_chain bound is " << count_width(row, chain).bound << " columns, counted from the rules " << ends);

        // Two nMOS that may share and one that may not: the least gaps are
        // 0, 0 and the unshared gap, and the largest of them is left out.
        auto three = read_cell(cases + "/bound_three/bound_three.toml");
        int least = 2 * margin + 3 * 4 + 0 + 0 + apart - apart;
        CHECK(count_width(row, three).bound == least,
              "bound_three bound is " << count_width(row, three).bound << " columns, counted from the rules " << least);
        auto reversed = three;
        std::reverse(reversed.items.begin(), reversed.items.end());
        CHECK(count_width(row, reversed).bound == least, "and the same with the items in the other order");

        // DESCENT
        auto inverter = read_cell(cells + "/ovs_inv_1/ovs_inv_1.toml");
        GenerateLimits limits;
        auto width = count_width(row, inverter);
        int first = std::max(static_cast<int>(ceil_div(width.bound, 2)),
                             static_cast<int>(ceil_div(width.roomy, 2)) + limits.slack_sites);
        auto descended = generate_cell(row, inverter, limits);
        CHECK(descended.sites < first && descended.sites == descended.bound_sites && descended.proven,
              "ovs_inv_1 descends from " << first << " to " << descended.sites << " sites, its bound of "
                                         << descended.bound_sites << ", proven least");

        GenerateLimits tight = limits;
        tight.slack_sites = 0;
        auto at_bound = generate_cell(row, inverter, tight);
        CHECK(at_bound.sites == at_bound.bound_sites && at_bound.proven && at_bound.solves <= descended.solves,
              "with no slack the first layout is the least, at " << at_bound.sites << " sites in "
                                                                 << at_bound.solves << " solves");

        GenerateLimits counted = limits;
        counted.descent_rlimit = 1000;
        auto stopped = generate_cell(row, inverter, counted);
        CHECK(stopped.sites == first && !stopped.proven && stopped.low_sites == stopped.bound_sites,
              "a descent that ends on its count keeps " << stopped.sites << " sites, not proven, from "
                                                       << stopped.low_sites);

        GenerateLimits spent = limits;
        spent.descent_solves = 0;
        auto kept = generate_cell(row, inverter, spent);
        CHECK(kept.sites == first && !kept.proven && kept.low_sites < kept.sites,
              "a spent allowance keeps " << kept.sites << " sites, least width between " << kept.low_sites << " and "
                                         << kept.sites);

        // A layout on a total just over what the search needs keeps to it,
        // shortening and wiring included. The search alone is a run with no
        // shortening and no wiring at the final width.
        GenerateLimits bare = limits;
        bare.solver.wiring_rlimit = 0;
        bare.solver.shorten_rlimit = 0;
        auto searched = generate_cell(row, inverter, bare);
        GenerateLimits small = limits;
        small.total_rlimit = searched.rlimit_used * 1.1;
        CHECK(small.total_rlimit < descended.rlimit_used,
              "the search alone spends " << static_cast<long long>(searched.rlimit_used) << " units, under the "
                                         << static_cast<long long>(descended.rlimit_used) << " of the default run");
        try {
            auto within = generate_cell(row, inverter, small);
            CHECK(within.rlimit_used <= small.total_rlimit,
                  "on a total of " << static_cast<long long>(small.total_rlimit) << " units ovs_inv_1 spends "
                                   << static_cast<long long>(within.rlimit_used));
        } catch (const LimitReached &error) {
            CHECK(false, "a total just over the search should still lay out ovs_inv_1, but: " << error.what());
        }

        GenerateLimits starved = limits;
        starved.total_rlimit = 1000;
        EXPECT_ERROR(LimitReached, "a first solve on a count of 1000 units", "resource limit",
                     generate_cell(row, inverter, starved));

        // STACKS
        auto stack_pair = read_cell(cases + "/stack_pair/stack_pair.toml");
        auto stacks = find_stacks(row, stack_pair);
        CHECK(stacks.size() == 1 && stacks.front().net == "u1", "stack_pair has one stack on u1");
        if (stacks.size() == 1) {
            auto placed = place_cell(row, stack_pair, 2 * 8, {}, SolverLimits{});
            CHECK(placed.status == PlaceStatus::placed, "stack_pair is placed");
            auto geometry = realise(row, stack_pair, placed.placement);
            bool inner_contact = std::any_of(geometry.contacts.begin(), geometry.contacts.end(),
                                             [](const ContactColumn &column) { return column.net == "u1"; });
            CHECK(!inner_contact, "no contact column on the inner node u1");
            Rect a = geometry.activ[stacks.front().first].rect, b = geometry.activ[stacks.front().second].rect;
            CHECK(a.x1 == b.x0 || b.x1 == a.x0, "the two Activ meet: " << a.x0 << ".." << a.x1 << " and " << b.x0
                                                                        << ".." << b.x1 << " nm");
            auto generated = generate_cell(row, stack_pair, limits);
            CHECK(generated.sites > 0, "stack_pair generates at " << generated.sites << " sites");
        }
        auto stack_gate = read_cell(cases + "/stack_gate/stack_gate.toml");
        CHECK(find_stacks(row, stack_gate).empty(), "a net that also reaches a gate is not stacked");

        // WIRES
        // Different nets on neighbouring tracks keep M1.b, and so do pin pads
        // two columns apart; one column closer they do not.
        const int column = 10, track = 8;
        CHECK(!nodes_clash(row, NodeShape::wire, column, track, NodeShape::wire, column, track + 1),
              "wires on neighbouring tracks");
        CHECK(!nodes_clash(row, NodeShape::cap, column, track, NodeShape::cap, column, track + 1),
              "contacts on neighbouring tracks");
        CHECK(!nodes_clash(row, NodeShape::pin, column, track, NodeShape::pin, column, track + 1),
              "pin pads on neighbouring tracks");
        CHECK(!nodes_clash(row, NodeShape::pin, column, track, NodeShape::pin, column + 2, track),
              "pin pads two columns apart on one track");
        CHECK(nodes_clash(row, NodeShape::pin, column, track, NodeShape::pin, column + 1, track),
              "pin pads one column apart are refused");
        CHECK(nodes_clash(row, NodeShape::wire, column + 1, track, NodeShape::wire, column, track),
              "wires one column apart are refused, in either order");
        CHECK(!nodes_clash(row, NodeShape::cap, column + 2, track, NodeShape::pin, column, track),
              "a contact two columns from a pin pad");

        // Two contacts of different nets, each with its pin, routed by the
        // model: on neighbouring tracks of one column, and one column apart
        // on one track.
        CellSpec wires;
        wires.name = "wires";
        wires.ports = {"A", "B", "VDDH", "VSS"};
        wires.inputs = {"A", "B"};
        for (const char *net : {"A", "B"}) {
            Item tie;
            tie.name = std::string("X") + net;
            tie.kind = ItemKind::tie;
            tie.tie_net = net;
            wires.items.push_back(tie);
        }
        auto contacts = [&](int b_column, int b_track) {
            Geometry geometry;
            geometry.width_units = 2 * 6;
            geometry.contacts = {{column / 2, "A", {track}, 0}, {b_column, "B", {b_track}, 1}};
            return route_cell(row, wires, geometry, SolverLimits{});
        };
        auto stacked = contacts(column / 2, track + 1);
        CHECK(stacked.status == RouteStatus::routed, "contacts of A and B on neighbouring tracks are routed");
        if (stacked.status == RouteStatus::routed)
            CHECK(stacked.routing.metal[column / 2][track] == 2 && stacked.routing.metal[column / 2][track + 1] == 3,
                  "A and B hold the neighbouring nodes");
        auto beside = contacts(column / 2 + 1, track);
        CHECK(beside.status == RouteStatus::unroutable && beside.cause.size() == 2,
              "contacts one column apart on one track are refused, with both in the cause");
    });
}
