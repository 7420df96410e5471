// Cell layout as shapes on the kit's layers, shared by the GDS and LEF writers.
#pragma once

#include <string>
#include <vector>

#include "route/route.h"

namespace ovs {

struct Layer {
    int number;
    int datatype;
};

// IHP SG13G2 layer numbers, as in the kit's layer map.
namespace layers {
constexpr Layer activ{1, 0};
constexpr Layer gatpoly{5, 0};
constexpr Layer cont{6, 0};
constexpr Layer metal1{8, 0};
constexpr Layer metal1_pin{8, 2};
constexpr Layer metal1_text{8, 25};
constexpr Layer via1{19, 0};
constexpr Layer metal2{10, 0};
constexpr Layer metal2_pin{10, 2};
constexpr Layer metal2_text{10, 25};
constexpr Layer psd{14, 0};
constexpr Layer nwell{31, 0};
constexpr Layer thick_gate_ox{44, 0};
constexpr Layer boundary{189, 4};
}  // namespace layers

struct Shape {
    Layer layer;
    Rect rect;
    std::string net;  // Metal1 and Metal2 only
};

struct Label {
    Layer layer;
    Coord x = 0, y = 0;
    std::string text;
};

struct PinInfo {
    std::string name;
    std::string direction;  // INPUT, OUTPUT, INOUT
    std::string use;        // SIGNAL, POWER, GROUND
    Layer layer = layers::metal1;   // the metal of its port
};

struct CellLayout {
    std::string name;
    std::string macro_class = "CORE";   // CORE WELLTAP for a cell of ties alone
    Coord width = 0, height = 0;
    std::vector<Shape> shapes;
    std::vector<Label> labels;
    std::vector<PinInfo> pins;
};

CellLayout build_layout(const RowTemplate &row, const CellSpec &cell, const Geometry &geometry, const Routing &routing);

void write_gds(const CellLayout &layout, const std::string &path);
void write_lef(const CellLayout &layout, const std::string &site, const std::string &path);
// One line for each shape (layer datatype x0 y0 x1 y1, in nm) and label
// (text layer datatype x y), as the GDS writer receives them.
void write_shapes(const CellLayout &layout, const std::string &path);
void write_site_lef(const RowTemplate &row, const std::string &site, const std::string &path);

}  // namespace ovs
