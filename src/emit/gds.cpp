#include <cmath>
#include <cstdint>
#include <fstream>
#include <map>

#include "emit/layout.h"

namespace ovs {

namespace {

class GdsStream {
public:
    explicit GdsStream(std::ofstream &out) : out_(out) {}

    void record(std::uint16_t type, const std::string &payload) {
        std::uint16_t length = static_cast<std::uint16_t>(4 + payload.size());
        put16(length);
        put16(type);
        out_.write(payload.data(), static_cast<std::streamsize>(payload.size()));
    }
    void empty(std::uint16_t type) { record(type, ""); }
    void int16s(std::uint16_t type, std::initializer_list<int> values) {
        std::string payload;
        for (int value : values) append16(payload, static_cast<std::uint16_t>(value));
        record(type, payload);
    }
    void points(const std::vector<std::pair<Coord, Coord>> &xy) {
        std::string payload;
        for (auto &[x, y] : xy) {
            append32(payload, static_cast<std::uint32_t>(static_cast<std::int32_t>(x)));
            append32(payload, static_cast<std::uint32_t>(static_cast<std::int32_t>(y)));
        }
        record(0x1003, payload);
    }
    void text(std::uint16_t type, std::string value) {
        if (value.size() % 2) value.push_back('\0');
        record(type, value);
    }
    void reals(std::uint16_t type, std::initializer_list<double> values) {
        std::string payload;
        for (double value : values) append64(payload, real8(value));
        record(type, payload);
    }

private:
    static void append16(std::string &s, std::uint16_t v) {
        s.push_back(static_cast<char>(v >> 8));
        s.push_back(static_cast<char>(v & 0xff));
    }
    static void append32(std::string &s, std::uint32_t v) {
        for (int shift = 24; shift >= 0; shift -= 8) s.push_back(static_cast<char>((v >> shift) & 0xff));
    }
    static void append64(std::string &s, std::uint64_t v) {
        for (int shift = 56; shift >= 0; shift -= 8) s.push_back(static_cast<char>((v >> shift) & 0xff));
    }
    // GDSII excess-64 base-16 real.
    static std::uint64_t real8(double value) {
        if (value == 0) return 0;
        std::uint64_t sign = value < 0 ? 1 : 0;
        value = std::fabs(value);
        int exponent = 64;
        while (value >= 1) { value /= 16; ++exponent; }
        while (value < 1.0 / 16) { value *= 16; --exponent; }
        auto mantissa = static_cast<std::uint64_t>(std::llround(value * std::pow(2.0, 56)));
        return (sign << 63) | (static_cast<std::uint64_t>(exponent) << 56) | (mantissa & 0x00ffffffffffffffULL);
    }
    void put16(std::uint16_t v) {
        char bytes[2] = {static_cast<char>(v >> 8), static_cast<char>(v & 0xff)};
        out_.write(bytes, 2);
    }
    std::ofstream &out_;
};

}  // namespace

void write_gds(const CellLayout &layout, const std::string &path) {
    std::ofstream out(path, std::ios::binary);
    if (!out) throw SolveError("cannot write " + path);
    GdsStream gds(out);
    // Dates are left at zero so that a rebuild gives the same bytes.
    gds.int16s(0x0002, {600});
    gds.int16s(0x0102, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    gds.text(0x0206, "ovshift");
    gds.reals(0x0305, {1e-3, 1e-9});
    gds.int16s(0x0502, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0});
    gds.text(0x0606, layout.name);
    for (auto &shape : layout.shapes) {
        gds.empty(0x0800);
        gds.int16s(0x0D02, {shape.layer.number});
        gds.int16s(0x0E02, {shape.layer.datatype});
        auto &r = shape.rect;
        gds.points({{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}, {r.x0, r.y0}});
        gds.empty(0x1100);
    }
    for (auto &label : layout.labels) {
        gds.empty(0x0C00);
        gds.int16s(0x0D02, {label.layer.number});
        gds.int16s(0x1602, {label.layer.datatype});
        gds.points({{label.x, label.y}});
        gds.text(0x1906, label.text);
        gds.empty(0x1100);
    }
    gds.empty(0x0700);
    gds.empty(0x0400);
    if (!out) throw SolveError("write to " + path + " failed");
}

void write_shapes(const CellLayout &layout, const std::string &path) {
    std::ofstream out(path);
    if (!out) throw SolveError("cannot write " + path);
    for (auto &shape : layout.shapes)
        out << "shape " << shape.layer.number << " " << shape.layer.datatype << " " << shape.rect.x0 << " "
            << shape.rect.y0 << " " << shape.rect.x1 << " " << shape.rect.y1 << "\n";
    for (auto &label : layout.labels)
        out << "label " << label.text << " " << label.layer.number << " " << label.layer.datatype << " " << label.x
            << " " << label.y << "\n";
    if (!out) throw SolveError("cannot write " + path);
}

}  // namespace ovs
