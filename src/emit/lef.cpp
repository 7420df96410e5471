#include <cstdio>
#include <fstream>
#include <map>

#include "emit/layout.h"

namespace ovs {

namespace {

std::string um(Coord nm) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f", static_cast<double>(nm) / 1000.0);
    return text;
}

std::string rect_line(const Rect &r) {
    return "        RECT " + um(r.x0) + " " + um(r.y0) + " " + um(r.x1) + " " + um(r.y1) + " ;\n";
}

bool is_metal1(const Shape &shape) {
    return shape.layer.number == layers::metal1.number && shape.layer.datatype == layers::metal1.datatype;
}

}  // namespace

void write_lef(const CellLayout &layout, const std::string &site, const std::string &path) {
    std::ofstream out(path);
    if (!out) throw SolveError("cannot write " + path);
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << layout.name << "\n";
    out << "    CLASS " << layout.macro_class << " ;\n    ORIGIN 0 0 ;\n    FOREIGN " << layout.name << " 0 0 ;\n";
    out << "    SIZE " << um(layout.width) << " BY " << um(layout.height) << " ;\n";
    out << "    SYMMETRY X Y ;\n    SITE " << site << " ;\n";
    for (auto &pin : layout.pins) {
        out << "    PIN " << pin.name << "\n        DIRECTION " << pin.direction << " ;\n        USE " << pin.use << " ;\n";
        if (pin.use != "SIGNAL") out << "        SHAPE ABUTMENT ;\n";
        out << "        PORT\n        LAYER Metal1 ;\n";
        for (auto &shape : layout.shapes)
            if (is_metal1(shape) && shape.net == pin.name) out << "    " << rect_line(shape.rect);
        out << "        END\n    END " << pin.name << "\n";
    }
    std::string obstruction;
    for (auto &shape : layout.shapes) {
        if (!is_metal1(shape)) continue;
        bool pin = false;
        for (auto &p : layout.pins) pin = pin || p.name == shape.net;
        if (!pin) obstruction += rect_line(shape.rect);
    }
    if (!obstruction.empty()) out << "    OBS\n        LAYER Metal1 ;\n" << obstruction << "    END\n";
    out << "END " << layout.name << "\n\nEND LIBRARY\n";
    if (!out) throw SolveError("write to " + path + " failed");
}

void write_site_lef(const RowTemplate &row, const std::string &site, const std::string &path) {
    std::ofstream out(path);
    if (!out) throw SolveError("cannot write " + path);
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "SITE " << site << "\n    CLASS CORE ;\n    SYMMETRY Y ;\n";
    out << "    SIZE " << um(row.site_width) << " BY " << um(row.height) << " ;\nEND " << site << "\n\nEND LIBRARY\n";
}

}  // namespace ovs
