#include <algorithm>

#include "ovgen/generate.h"
#include "support.h"

using namespace ovs;

namespace {

bool on(const Shape &shape, Layer layer) {
    return shape.layer.number == layer.number && shape.layer.datatype == layer.datatype;
}

bool inside(const Rect &inner, const Rect &outer) {
    return inner.x0 >= outer.x0 && inner.y0 >= outer.y0 && inner.x1 <= outer.x1 && inner.y1 <= outer.y1;
}

// Least distance from inner to the edges of outer.
Coord enclosure(const Rect &inner, const Rect &outer) {
    return std::min({inner.x0 - outer.x0, inner.y0 - outer.y0, outer.x1 - inner.x1, outer.y1 - inner.y1});
}

std::string text(const Rect &rect) {
    return "(" + std::to_string(rect.x0) + " " + std::to_string(rect.y0) + " " + std::to_string(rect.x1) + " " +
           std::to_string(rect.y1) + ")";
}

}  // namespace

int main(int argc, char **argv) {
    return check::run([&] {
        auto rules = Rules::load(check::pdk_root(), check::kit);
        auto row = check::kit_row(rules);
        auto cell = read_cell(check::cases_folder(argc, argv) + "/island_pmos/island_pmos.toml");

        // CELL
        int island_items = 0;
        for (auto &item : cell.items)
            if (item.band == BandKind::island) ++island_items;
        CHECK(island_items == 2, "the hv pMOS and its VDDL tie go to the VDDL island (" << island_items << " items)");

        // TIE COLUMNS FROM ACT.D
        // One contacted column is 2 * contact_reach wide; a tie just tall
        // enough for Act.d takes one column, and one 5 nm shorter takes two.
        Coord single = 2 * row.contact_reach, enough = ceil_div(row.activ_area, single);
        for (Coord height : {enough, enough - 5}) {
            CellSpec tie_only;
            Item tie;
            tie.kind = ItemKind::tie;
            tie.fingers = 0;
            tie.finger_width = height;
            tie_only.items.push_back(tie);
            int columns = with_tie_columns(row, tie_only).items[0].fingers;
            int expected = height == enough ? 1 : 2;
            CHECK(columns == expected, "a tie " << height << " nm tall gets " << columns << " column(s), Act.d asks for "
                                                << expected);
        }
        int tie_columns = 0;
        for (auto &item : with_tie_columns(row, cell).items)
            if (item.kind == ItemKind::tie) tie_columns = item.fingers;
        CHECK(tie_columns == 2, "the island tie of 0.30 um gets " << tie_columns << " columns for Act.d");

        auto result = generate_cell(row, cell, GenerateLimits{});
        const auto &layout = result.layout;
        CHECK(true, "island_pmos generates at " << result.sites << " sites in " << result.solves << " solves");

        // SHAPES BY ROLE
        // A pMOS Activ is crossed by a gate and lies in pSD, the VDDL tie has
        // neither, and the higher of the two NWell shapes is the VDDH one.
        std::vector<Rect> wells, gates, implants, pmos, ties;
        for (auto &shape : layout.shapes) {
            if (on(shape, layers::nwell)) wells.push_back(shape.rect);
            if (on(shape, layers::gatpoly)) gates.push_back(shape.rect);
            if (on(shape, layers::psd)) implants.push_back(shape.rect);
        }
        for (auto &shape : layout.shapes) {
            if (!on(shape, layers::activ)) continue;
            bool gated = std::any_of(gates.begin(), gates.end(), [&](const Rect &gate) { return gate.overlaps(shape.rect); });
            bool p_type = std::any_of(implants.begin(), implants.end(), [&](const Rect &psd) { return inside(shape.rect, psd); });
            if (gated && p_type) pmos.push_back(shape.rect);
            if (!gated && !p_type) ties.push_back(shape.rect);
        }
        CHECK(wells.size() == 2, "the layout has " << wells.size() << " NWell shapes, the VDDH NWell and one island");
        CHECK(pmos.size() == 1, "the layout has " << pmos.size() << " pMOS Activ");
        CHECK(ties.size() == 1, "the layout has " << ties.size() << " N+ tie Activ");
        if (wells.size() != 2 || pmos.size() != 1 || ties.size() != 1) return;
        std::sort(wells.begin(), wells.end(), [](const Rect &a, const Rect &b) { return a.y0 < b.y0; });
        const Rect &island = wells[0], &vddh = wells[1];
        CHECK(pmos[0].y1 - pmos[0].y0 == 300, "the pMOS Activ is " << pmos[0].y1 - pmos[0].y0 << " nm high");

        // ACTIV IN THE ISLAND
        const Coord enclose_pmos = rules.nm("NW_c1"), enclose_tie = rules.nm("NW_e1");
        CHECK(inside(pmos[0], island), "pMOS Activ " << text(pmos[0]) << " lies in the island NWell " << text(island));
        CHECK(inside(ties[0], island), "tie Activ " << text(ties[0]) << " lies in the island NWell " << text(island));
        CHECK(enclosure(pmos[0], island) >= enclose_pmos,
              "the island encloses the pMOS Activ by " << enclosure(pmos[0], island) << " nm, NW.c1 is " << enclose_pmos);
        CHECK(enclosure(ties[0], island) >= enclose_tie,
              "the island encloses the tie Activ by " << enclosure(ties[0], island) << " nm, NW.e1 is " << enclose_tie);

        // ISLAND IN THE CELL
        const Coord well_space = rules.nm("NW_b1");
        Coord left = island.x0, right = layout.width - island.x1, bottom = island.y0, below = vddh.y0 - island.y1;
        CHECK(2 * left >= well_space, "the island is " << left << " nm from the left side, NW.b1 is " << well_space);
        CHECK(2 * right >= well_space, "the island is " << right << " nm from the right side");
        CHECK(2 * bottom >= well_space, "the island is " << bottom << " nm above the VSS edge");
        CHECK(below >= well_space, "the island is " << below << " nm below the VDDH NWell");
    });
}
