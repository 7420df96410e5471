#include <algorithm>

#include "cell/cell.h"
#include "geometry/geometry.h"
#include "place/place.h"
#include "support.h"

using namespace ovs;

namespace {

const Item &device(const CellSpec &cell, const std::string &name) {
    for (auto &item : cell.items)
        if (item.name == name) return item;
    throw std::runtime_error(cell.name + " has no device " + name);
}

// Space from a gate's poly to a diffusion contact beside it, gate_units columns away.
Coord contact_space(const RowTemplate &row, const Item &item, int gate_units) {
    return gate_units * row.unit - (item.length - item.length / 2) - row.contact / 2;
}

}  // namespace

int main(int argc, char **argv) {
    return check::run([&] {
        const std::string cases = check::cases_folder(argc, argv);
        auto rules = Rules::load(check::pdk_root(), check::kit);
        auto row = check::kit_row(rules);
        const Coord cnt_f = rules.nm("Cnt_f");

        // CONTACT COLUMNS OF A LONG GATE
        auto cell = with_gate_columns(row, read_cell(cases + "/long_gate/long_gate.toml"));
        for (const char *name : {"XMN", "XMP"}) {
            auto &item = device(cell, name);
            CHECK(contact_space(row, item, item.gate_units) >= cnt_f,
                  name << " (" << item.length << " nm gate) has its contacts " << item.gate_units
                       << " columns from the gate, " << contact_space(row, item, item.gate_units) << " nm from its poly");
            CHECK(contact_space(row, item, item.gate_units - 1) < cnt_f,
                  name << " contacts one column nearer would break Cnt.f");
            CHECK(item.span_units() == 2 * item.gate_units * item.fingers,
                  name << " spans " << item.span_units() << " columns over " << item.fingers << " fingers");
        }

        // A 0.45 um gate keeps the two columns of every cell drawn so far.
        auto short_gates = with_gate_columns(row, read_cell(cases + "/unshared_pair/unshared_pair.toml"));
        for (auto &item : short_gates.items)
            CHECK(item.gate_units == 2, item.name << " keeps its gate 2 columns from its contacts");

        // PLACED GEOMETRY
        auto [placed, sites] = check::narrowest_placement(row, cell);
        CHECK(placed.status == PlaceStatus::placed, "long_gate is placed at " << sites << " sites");
        if (placed.status != PlaceStatus::placed) return;
        auto geometry = realise(row, cell, placed.placement);

        for (auto &gate : geometry.gates) {
            auto &activ = *std::find_if(geometry.activ.begin(), geometry.activ.end(),
                                        [&](const ActivShape &shape) { return shape.item == gate.item; });
            CHECK(gate.channel.x0 > activ.rect.x0 && gate.channel.x1 < activ.rect.x1,
                  cell.items[gate.item].name << " gate at column " << gate.column << " lies inside its Activ");
            std::string near;
            for (auto &column : geometry.contacts)
                for (int track : column.tracks) {
                    Coord x = row.column_x(column.column), y = row.track_y(track);
                    Rect square{x - row.contact / 2, y - row.contact / 2, x + row.contact / 2, y + row.contact / 2};
                    if (closer_than(gate.poly, square, cnt_f))
                        near += " " + column.net + "@" + std::to_string(column.column) + "/" + std::to_string(track);
                }
            CHECK(near.empty(), cell.items[gate.item].name << " gate at column " << gate.column
                                                           << " keeps Cnt.f from every diffusion contact" << near);
        }
    });
}
