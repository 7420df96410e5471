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

bool same_layer(const Layer &a, const Layer &b) { return a.number == b.number && a.datatype == b.datatype; }

struct Metal {
    Layer layer;
    const char *name;
};
const Metal metals[] = {{layers::metal1, "Metal1"}, {layers::metal2, "Metal2"}};

}  // namespace

void write_lef(const CellLayout &layout, const std::string &site, const std::string &path) {
    std::ofstream out(path);
    if (!out) throw SolveError("cannot write " + path);
    out << "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n";
    out << "MACRO " << layout.name << "\n";
    out << "    CLASS " << layout.macro_class << " ;\n    ORIGIN 0 0 ;\n    FOREIGN " << layout.name << " 0 0 ;\n";
    out << "    SIZE " << um(layout.width) << " BY " << um(layout.height) << " ;\n";
    out << "    SYMMETRY X Y ;\n    SITE " << site << " ;\n";
    // Metal of a pin net on the pin's own layer goes under its PORT, and
    // every other piece of metal under OBS.
    std::vector<bool> in_port(layout.shapes.size(), false);
    for (auto &pin : layout.pins) {
        out << "    PIN " << pin.name << "\n        DIRECTION " << pin.direction << " ;\n        USE " << pin.use << " ;\n";
        if (pin.use != "SIGNAL" && same_layer(pin.layer, layers::metal1)) out << "        SHAPE ABUTMENT ;\n";
        const char *name = "";
        for (auto &metal : metals)
            if (same_layer(metal.layer, pin.layer)) name = metal.name;
        if (!*name) throw SolveError("pin " + pin.name + " of " + layout.name + " is on no metal that the LEF writer knows");
        out << "        PORT\n        LAYER " << name << " ;\n";
        for (size_t k = 0; k < layout.shapes.size(); ++k) {
            auto &shape = layout.shapes[k];
            if (!same_layer(shape.layer, pin.layer) || shape.net != pin.name) continue;
            out << "    " << rect_line(shape.rect);
            in_port[k] = true;
        }
        out << "        END\n    END " << pin.name << "\n";
    }
    std::string obstruction;
    for (auto &metal : metals) {
        std::string rects;
        for (size_t k = 0; k < layout.shapes.size(); ++k)
            if (!in_port[k] && same_layer(layout.shapes[k].layer, metal.layer)) rects += rect_line(layout.shapes[k].rect);
        if (!rects.empty()) obstruction += std::string("        LAYER ") + metal.name + " ;\n" + rects;
    }
    if (!obstruction.empty()) out << "    OBS\n" << obstruction << "    END\n";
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
