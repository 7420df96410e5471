// Cell description: cells/NAME/NAME.toml with its schematic.
#pragma once

#include <string>
#include <vector>

#include "netlist/netlist.h"

namespace ovs {

enum class BandKind { nmos, pmos, island, thin_nmos };
enum class ItemKind { mos, tie };

// One thing the placer puts in a band: a transistor with all its fingers,
// or a well or substrate tie.
struct Item {
    std::string name;
    ItemKind kind = ItemKind::mos;
    BandKind band = BandKind::nmos;
    bool p_type = false;         // P+ Activ
    bool thin = false;           // thin-oxide transistor, in the ThickGateOx hole
    int fingers = 1;             // gate fingers, or contact columns of a tie (0: the least for Act.d)
    Coord finger_width = 0;      // Activ height
    Coord length = 0;            // gate length
    int gate_units = 2;          // columns from a contacted Activ column to the gate beside it
    std::string drain, gate, source;
    std::string tie_net;

    int span_units() const { return kind == ItemKind::tie ? 2 * (fingers - 1) : 2 * gate_units * fingers; }
};

struct CellSpec {
    std::string name;
    std::string directory;
    std::vector<std::string> ports;      // schematic order
    std::vector<std::string> inputs, outputs;
    std::string power = "VDDH", ground = "VSS";
    std::string island_power = "VDDL";   // NWell of the VDDL islands, and the Metal2 pin
    std::string keeper_bias = "VKEEP";   // routed with VDDH or nothing on the tracks beside it
    std::vector<std::string> supplies;   // supply ports, each one of the three above
    std::vector<Item> items;
    std::vector<int> reserved_tracks;    // tracks kept free of routing
    int max_sites = 80;
};

CellSpec read_cell(const std::string &description_path);

// Nets in a stable order: ground, power, then first use.
std::vector<std::string> cell_nets(const CellSpec &cell);

}  // namespace ovs
