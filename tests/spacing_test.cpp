#include <algorithm>

#include "cell/cell.h"
#include "place/place.h"
#include "geometry/geometry.h"
#include "support.h"

using namespace ovs;

namespace {

Rect moved(const Rect &rect, Coord dx, Coord dy) { return {rect.x0 + dx, rect.y0 + dy, rect.x1 + dx, rect.y1 + dy}; }

// Least multiple of grid at which a corner offset of dx and dy reaches space.
Coord least_reach(Coord dx, Coord space, Coord grid) {
    Coord dy = 0;
    while (dx * dx + dy * dy < space * space) dy += grid;
    return dy;
}

void spacing_predicate(const Rules &rules, const std::string &rule) {
    const Coord space = rules.nm(rule), grid = rules.grid();
    const Rect shape{0, 0, 1000, 800};
    const Coord width = shape.x1 - shape.x0, height = shape.y1 - shape.y0;
    CHECK(space > grid, rule << " is " << space << " nm");

    // SIDE BY SIDE
    for (int turn = 0; turn < 2; ++turn) {
        Coord step = turn == 0 ? width : height;
        auto at = [&](Coord gap) { return turn == 0 ? moved(shape, step + gap, 0) : moved(shape, 0, step + gap); };
        const char *side = turn == 0 ? "beside" : "above";
        CHECK(!closer_than(shape, at(space), space), rule << ": a shape " << side << " at " << space << " nm is accepted");
        CHECK(!closer_than(at(space), shape, space), rule << ": the same pair in the other order is accepted");
        CHECK(closer_than(shape, at(space - grid), space),
              rule << ": a shape " << side << " at " << space - grid << " nm is refused");
        CHECK(closer_than(at(space - grid), shape, space), rule << ": the same pair in the other order is refused");
    }

    // CORNER TO CORNER
    // Equal offsets in x and y, at the nearest grid points outside and inside
    // the rule's circle.
    Coord diagonal = least_reach(0, space, grid);
    while (2 * (diagonal - grid) * (diagonal - grid) >= space * space) diagonal -= grid;
    Rect across = moved(shape, width + diagonal, height + diagonal);
    Rect nearer = moved(shape, width + diagonal - grid, height + diagonal - grid);
    CHECK(!closer_than(shape, across, space),
          rule << ": corners " << diagonal << " nm apart in x and y are accepted");
    CHECK(closer_than(shape, nearer, space),
          rule << ": corners " << diagonal - grid << " nm apart in x and y are refused");

    // A corner one grid step short in x is accepted once the offset in y
    // brings the Euclidean distance up to the rule, as the deck measures it.
    Coord dx = space - grid, dy = least_reach(dx, space, grid);
    CHECK(!closer_than(shape, moved(shape, -(width + dx), height + dy), space),
          rule << ": corners " << dx << " and " << dy << " nm apart are accepted");
    CHECK(closer_than(shape, moved(shape, -(width + dx), height + dy - grid), space),
          rule << ": corners " << dx << " and " << dy - grid << " nm apart are refused");
    CHECK(closer_than(moved(shape, width + dx, -(height + dy - grid)), shape, space),
          rule << ": the same corners below and to the right are refused");
}

}  // namespace

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string cases = check::cases_folder(argc, argv);
        auto rules = Rules::load(check::pdk_root(), check::kit);

        // GEOMETRIC PREDICATE
        for (const char *rule : {"Act_b", "Gat_b", "M1_b"}) spacing_predicate(rules, rule);

        // PLACEMENT OF TWO UNSHARED DEVICES
        auto row = check::kit_row(rules);
        auto cell = read_cell(cases + "/unshared_pair/unshared_pair.toml");
        CHECK(cell.items.size() == 2, "unshared_pair has two devices");
        auto [placed, sites] = check::narrowest_placement(row, cell);
        CHECK(placed.status == PlaceStatus::placed, "unshared_pair is placed at " << sites << " sites, the least width");
        if (placed.status != PlaceStatus::placed) return;

        auto geometry = realise(row, cell, placed.placement);
        const Coord activ_space = rules.nm("Act_b");
        const Coord width = placed.placement.width_units * row.unit;
        CHECK(geometry.activ.size() == 2, "the placement has " << geometry.activ.size() << " Activ shapes");
        if (geometry.activ.size() != 2) return;
        auto &first = geometry.activ[0].rect, &second = geometry.activ[1].rect;
        Coord gap = std::max(first.x0 - second.x1, second.x0 - first.x1);
        CHECK(!closer_than(first, second, activ_space),
              "the two Activ shapes keep Act.b (" << activ_space << " nm), their gap is " << gap << " nm");
        CHECK(gap >= activ_space, "the Activ gap of " << gap << " nm is at least Act.b");

        // Half of Act.b at each side keeps Act.b to an abutting cell.
        for (auto &activ : geometry.activ) {
            Coord left = activ.rect.x0, right = width - activ.rect.x1;
            CHECK(2 * left >= activ_space && 2 * right >= activ_space,
                  "Activ of " << cell.items[activ.item].name << " is " << left << " and " << right
                              << " nm from the cell sides, at least half of Act.b");
        }
    });
}
