#include "cell/cell.h"

#include <algorithm>
#include <cmath>
#include <filesystem>

#include <toml++/toml.hpp>

namespace ovs {

namespace {

std::vector<std::string> string_list(const toml::table &table, const char *key, const std::string &origin) {
    std::vector<std::string> values;
    auto node = table[key];
    if (!node) return values;
    auto *array = node.as_array();
    if (!array) throw NetlistError(origin + ": " + key + " must be a list of names");
    for (auto &element : *array) {
        auto text = element.value<std::string>();
        if (!text) throw NetlistError(origin + ": " + key + " must be a list of names");
        values.push_back(*text);
    }
    return values;
}

Item item_of(const Device &device, const std::string &origin) {
    Item item;
    item.name = device.name;
    if (device.model == "sg13_hv_nmos") {
        item.band = BandKind::nmos;
    } else if (device.model == "sg13_hv_pmos") {
        item.band = BandKind::pmos;
        item.p_type = true;
    } else if (device.model == "sg13_lv_nmos") {
        item.band = BandKind::thin_nmos;
        item.thin = true;
    } else if (device.model == "sg13_lv_pmos") {
        item.band = BandKind::island;
        item.p_type = true;
        item.thin = true;
    } else {
        throw NetlistError(origin + ": " + device.name + " is a " + device.model + ", which no band of the row takes yet");
    }
    item.fingers = device.fingers;
    if (device.width % device.fingers != 0)
        throw NetlistError(origin + ": " + device.name + " width does not split into whole nm fingers");
    item.finger_width = device.width / device.fingers;
    item.length = device.length;
    item.drain = device.drain;
    item.gate = device.gate;
    item.source = device.source;
    return item;
}

}  // namespace

CellSpec read_cell(const std::string &description_path) {
    toml::table table;
    try {
        table = toml::parse_file(description_path);
    } catch (const toml::parse_error &error) {
        throw NetlistError(description_path + ": " + std::string(error.description()));
    }
    CellSpec cell;
    auto name = table["name"].value<std::string>();
    if (!name) throw NetlistError(description_path + ": no name");
    cell.name = *name;
    cell.directory = std::filesystem::path(description_path).parent_path().string();
    std::string schematic = table["schematic"].value_or(cell.name + ".spice");
    auto subcircuit = read_subcircuit((std::filesystem::path(cell.directory) / schematic).string(), cell.name);
    cell.ports = subcircuit.ports;
    cell.inputs = string_list(table, "inputs", description_path);
    cell.outputs = string_list(table, "outputs", description_path);
    cell.max_sites = static_cast<int>(table["max_sites"].value_or(80));

    // SUPPLIES
    // The rails take VDDH and VSS, and the Metal2 pin takes VDDL.
    if (table["supplies"]) {
        cell.supplies = string_list(table, "supplies", description_path);
    } else {
        for (auto &rail : {cell.power, cell.ground})
            if (std::count(cell.ports.begin(), cell.ports.end(), rail)) cell.supplies.push_back(rail);
    }
    for (auto &supply : cell.supplies) {
        if (supply != cell.power && supply != cell.ground && supply != cell.island_power)
            throw NetlistError(description_path + ": supply " + supply + " is none of the row's supplies " + cell.power +
                               " (top rail), " + cell.ground + " (bottom rail) and " + cell.island_power +
                               " (Metal2 pin)");
        if (!std::count(cell.ports.begin(), cell.ports.end(), supply))
            throw NetlistError(description_path + ": supply " + supply + " is not a port of the schematic");
    }

    for (auto &port : cell.ports) {
        bool known = std::count(cell.supplies.begin(), cell.supplies.end(), port) ||
                     std::count(cell.inputs.begin(), cell.inputs.end(), port) ||
                     std::count(cell.outputs.begin(), cell.outputs.end(), port);
        if (!known && port == cell.island_power)
            throw NetlistError(description_path + ": port " + port +
                               " is missing from supplies, which must list it to give it the Metal2 pin");
        if (!known) throw NetlistError(description_path + ": port " + port + " is neither a supply, an input nor an output");
    }
    for (auto &pin : cell.inputs)
        if (!std::count(cell.ports.begin(), cell.ports.end(), pin))
            throw NetlistError(description_path + ": input " + pin + " is not a port of the schematic");
    for (auto &pin : cell.outputs)
        if (!std::count(cell.ports.begin(), cell.ports.end(), pin))
            throw NetlistError(description_path + ": output " + pin + " is not a port of the schematic");

    // A pMOS on the island supply sits in a VDDL island, and a thin pMOS
    // sits nowhere else.
    for (auto &device : subcircuit.devices) {
        Item item = item_of(device, description_path);
        bool island = item.p_type && device.bulk == cell.island_power;
        std::string bulk = item.p_type ? cell.power : cell.ground;
        if (item.thin && item.p_type && !island)
            throw NetlistError(description_path + ": " + device.name + " is a thin pMOS, which sits only in a " +
                               cell.island_power + " island, so its bulk must be " + cell.island_power);
        if (!island && device.bulk != bulk)
            throw NetlistError(description_path + ": " + device.name + " bulk must be " + bulk +
                               (item.p_type ? " or " + cell.island_power : std::string()));
        if (island) item.band = BandKind::island;
        cell.items.push_back(item);
    }

    // TIES
    if (auto *ties = table["tie"].as_array()) {
        for (auto &element : *ties) {
            auto *tie = element.as_table();
            if (!tie) throw NetlistError(description_path + ": tie must be a table");
            Item item;
            item.kind = ItemKind::tie;
            std::string kind = (*tie)["kind"].value_or(std::string());
            std::string net = (*tie)["net"].value_or(kind == "ptap" ? cell.ground : cell.power);
            if (kind == "ntap" && net == cell.island_power) {
                item.band = BandKind::island;
                item.tie_net = net;
            } else if (kind == "ntap" && net == cell.power) {
                item.band = BandKind::pmos;
                item.tie_net = cell.power;
            } else if (kind == "ptap" && net == cell.ground) {
                item.band = BandKind::nmos;
                item.p_type = true;
                item.tie_net = cell.ground;
            } else {
                throw NetlistError(description_path + ": a tie is an ntap on " + cell.power + " or " + cell.island_power +
                                   ", or a ptap on " + cell.ground);
            }
            double length = (*tie)["length"].value_or(0.0);
            if (!(length > 0)) throw NetlistError(description_path + ": tie length must be positive (um)");
            item.finger_width = static_cast<Coord>(std::llround(length * 1000));
            auto columns = (*tie)["columns"].value_or<int64_t>(0);
            if (columns < 0) throw NetlistError(description_path + ": tie columns must be positive, or left out to meet Act.d");
            item.fingers = static_cast<int>(columns);
            item.name = kind + std::to_string(cell.items.size());
            cell.items.push_back(item);
        }
    }
    if (auto *reserved = table["reserved_tracks"].as_array())
        for (auto &element : *reserved) {
            auto track = element.value<int64_t>();
            if (!track) throw NetlistError(description_path + ": reserved_tracks must be whole numbers");
            cell.reserved_tracks.push_back(static_cast<int>(*track));
        }
    if (cell.items.empty()) throw NetlistError(description_path + ": cell has nothing to place");

    // The island supply is a port exactly where the cell has an island.
    bool has_island = std::any_of(cell.items.begin(), cell.items.end(),
                                  [](const Item &item) { return item.band == BandKind::island; });
    bool island_supply = std::count(cell.supplies.begin(), cell.supplies.end(), cell.island_power) > 0;
    if (has_island && !island_supply)
        throw NetlistError(description_path + ": the cell has a " + cell.island_power + " island, so supplies must list " +
                           cell.island_power);
    if (island_supply && !has_island)
        throw NetlistError(description_path + ": supply " + cell.island_power +
                           " takes a Metal2 pin down to a VDDL island, and the cell has none");

    // The pSD band of a pMOS cell spans its width, so a VDDH ntap has no room.
    bool band_pmos = false, band_ntap = false;
    for (auto &item : cell.items) {
        if (item.band != BandKind::pmos) continue;
        (item.kind == ItemKind::tie ? band_ntap : band_pmos) = true;
    }
    if (band_pmos && band_ntap)
        throw NetlistError(description_path + ": an ntap on " + cell.power + " shares no cell with hv pMOS; use ovs_tap");
    return cell;
}

std::vector<std::string> cell_nets(const CellSpec &cell) {
    std::vector<std::string> nets = {cell.ground, cell.power};
    auto add = [&](const std::string &net) {
        if (!net.empty() && std::find(nets.begin(), nets.end(), net) == nets.end()) nets.push_back(net);
    };
    for (auto &port : cell.ports) add(port);
    for (auto &item : cell.items) {
        add(item.drain);
        add(item.gate);
        add(item.source);
        add(item.tie_net);
    }
    return nets;
}

}  // namespace ovs
