#include <algorithm>

#include "ovgen/generate.h"
#include "support.h"

using namespace ovs;

namespace {

// Free routing tracks whose centre lies between the nMOS and the pMOS band.
std::vector<int> gap_tracks(const RowTemplate &row, const CellSpec &cell) {
    std::vector<int> tracks;
    for (int track : routing_tracks(row, cell))
        if (row.track_y(track) > row.nmos.high && row.track_y(track) < row.pmos.low) tracks.push_back(track);
    return tracks;
}

std::string listed(const std::vector<int> &tracks) {
    std::string text;
    for (int track : tracks) text += (text.empty() ? "" : " ") + std::to_string(track);
    return text.empty() ? "none" : text;
}

}  // namespace

int main(int argc, char **argv) {
    return check::run([&] {
        auto rules = Rules::load(check::pdk_root(), check::kit);
        auto row = check::kit_row(rules);
        auto chain = read_cell(check::cases_folder(argc, argv) + "/inverter_chain/inverter_chain.toml");
        auto open = chain;
        open.reserved_tracks.clear();

        // TRACK CHOICE
        auto free_in_gap = gap_tracks(row, chain), open_in_gap = gap_tracks(row, open);
        CHECK(free_in_gap.size() == 1, "the reserved tracks leave exactly one free track between the bands (free: "
                                           << listed(free_in_gap) << ")");
        CHECK(open_in_gap.size() > 1, "without reservations the gap holds tracks " << listed(open_in_gap));

        // GENERATION
        // The cap is lower than the default of 60 to keep the test short.
        GenerateLimits limits;
        limits.max_solves = 24;

        int open_sites = 0;
        try {
            auto result = generate_cell(row, open, limits);
            open_sites = result.sites;
            CHECK(true, "the unconstrained chain takes " << result.sites << " sites in " << result.solves << " solves");
        } catch (const SolveError &error) {
            CHECK(false, "the unconstrained chain must generate, but: " << error.what());
        }

        try {
            auto result = generate_cell(row, chain, limits);
            CHECK(result.solves <= limits.max_solves,
                  "the constrained chain ends after " << result.solves << " of at most " << limits.max_solves << " solves");
            CHECK(open_sites > 0 && result.sites >= open_sites,
                  "the constrained chain takes " << result.sites << " sites, the unconstrained one " << open_sites);

            // No signal Metal1 on a reserved track.
            for (int track : chain.reserved_tracks) {
                Coord y = row.track_y(track);
                int crossing = 0;
                for (auto &shape : result.layout.shapes)
                    if (shape.layer.number == layers::metal1.number && shape.layer.datatype == layers::metal1.datatype &&
                        shape.rect.y0 <= y && shape.rect.y1 >= y)
                        ++crossing;
                CHECK(crossing == 0, crossing << " Metal1 shapes cover reserved track " << track);
            }
        } catch (const SolveError &error) {
            CHECK(true, "the constrained chain ends with a solve error: " << error.what());
        }
    });
}
