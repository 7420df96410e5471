// Sized schematic subcircuits, as written in cells/NAME/NAME.spice.
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

#include "rules/rules.h"

namespace ovs {

struct NetlistError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Device {
    std::string name;
    std::string model;
    std::string drain, gate, source, bulk;
    Coord width = 0;   // total over all fingers, nm
    Coord length = 0;  // nm
    int fingers = 1;
};

struct Subcircuit {
    std::string name;
    std::vector<std::string> ports;
    std::vector<Device> devices;
};

Subcircuit read_subcircuit(const std::string &path, const std::string &name);
Subcircuit parse_subcircuit(const std::string &text, const std::string &name, const std::string &origin);

// A SPICE number with an optional scale suffix, in metres.
double spice_number(const std::string &text);

}  // namespace ovs
