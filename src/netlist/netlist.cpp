#include "netlist/netlist.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <map>
#include <sstream>

namespace ovs {

namespace {

std::string lower(std::string text) {
    std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
    return text;
}

// Joins continuation lines and drops comments.
std::vector<std::string> logical_lines(const std::string &text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        auto start = line.find_first_not_of(" \t\r");
        if (start == std::string::npos) continue;
        line = line.substr(start);
        if (line[0] == '*') continue;
        auto dollar = line.find('$');
        if (dollar != std::string::npos) line = line.substr(0, dollar);
        if (line[0] == '+') {
            if (lines.empty()) throw NetlistError("continuation line with nothing before it");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }
    return lines;
}

std::vector<std::string> words_of(const std::string &line) {
    std::vector<std::string> words;
    std::istringstream in(line);
    std::string word;
    while (in >> word) words.push_back(word);
    return words;
}

Coord to_nm(double metres, const std::string &what) {
    if (!(metres > 0) || !std::isfinite(metres)) throw NetlistError(what + " must be a positive size");
    return static_cast<Coord>(std::llround(metres * 1e9));
}

}  // namespace

double spice_number(const std::string &text) {
    static const std::vector<std::pair<std::string, double>> scales = {
        {"meg", 1e6}, {"mil", 25.4e-6}, {"t", 1e12}, {"g", 1e9}, {"k", 1e3}, {"m", 1e-3},
        {"u", 1e-6}, {"n", 1e-9}, {"p", 1e-12}, {"f", 1e-15}};
    std::string value = lower(text);
    size_t used = 0;
    double number = 0;
    try {
        number = std::stod(value, &used);
    } catch (const std::exception &) {
        throw NetlistError("not a number: '" + text + "'");
    }
    std::string rest = value.substr(used);
    if (rest.empty()) return number;
    for (auto &[suffix, scale] : scales)
        if (rest.rfind(suffix, 0) == 0 && std::all_of(rest.begin() + suffix.size(), rest.end(), ::isalpha))
            return number * scale;
    throw NetlistError("not a number: '" + text + "'");
}

Subcircuit parse_subcircuit(const std::string &text, const std::string &name, const std::string &origin) {
    auto lines = logical_lines(text);
    Subcircuit cell;
    bool inside = false, found = false;
    for (auto &line : lines) {
        auto words = words_of(line);
        std::string head = lower(words[0]);
        if (head == ".subckt") {
            if (words.size() < 2) throw NetlistError(origin + ": .subckt without a name");
            if (inside) throw NetlistError(origin + ": nested .subckt " + words[1]);
            inside = true;
            if (words[1] != name) continue;
            found = true;
            cell.name = name;
            for (size_t i = 2; i < words.size(); ++i) {
                if (words[i].find('=') != std::string::npos) throw NetlistError(origin + ": parameters on .subckt " + name + " are not read");
                cell.ports.push_back(words[i]);
            }
            continue;
        }
        if (head == ".ends") {
            if (!inside) throw NetlistError(origin + ": .ends without .subckt");
            inside = false;
            if (!found) continue;
            if (cell.ports.empty()) throw NetlistError(origin + ": subcircuit " + name + " has no ports");
            return cell;
        }
        if (!inside || !found) continue;

        // DEVICE LINE
        char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(words[0][0])));
        if (kind != 'X' && kind != 'M')
            throw NetlistError(origin + ": " + name + " holds an element that is not a transistor: " + words[0]);
        std::vector<std::string> nodes;
        std::map<std::string, std::string> params;
        for (size_t i = 1; i < words.size(); ++i) {
            auto equal = words[i].find('=');
            if (equal == std::string::npos) nodes.push_back(words[i]);
            else params[lower(words[i].substr(0, equal))] = words[i].substr(equal + 1);
        }
        if (nodes.size() != 5)
            throw NetlistError(origin + ": " + words[0] + " needs drain, gate, source, bulk and a model");
        Device device;
        device.name = words[0];
        device.drain = nodes[0];
        device.gate = nodes[1];
        device.source = nodes[2];
        device.bulk = nodes[3];
        device.model = nodes[4];
        if (!params.count("w") || !params.count("l"))
            throw NetlistError(origin + ": " + device.name + " has no w or no l");
        auto number = [&](const std::string &key) {
            try {
                return spice_number(params[key]);
            } catch (const NetlistError &error) {
                throw NetlistError(origin + ": " + device.name + " " + key + ": " + error.what());
            }
        };
        device.width = to_nm(number("w"), origin + ": " + device.name + " w");
        device.length = to_nm(number("l"), origin + ": " + device.name + " l");
        if (params.count("ng")) {
            double fingers = number("ng");
            if (fingers < 1 || fingers != std::floor(fingers))
                throw NetlistError(origin + ": " + device.name + " has a garbled ng");
            device.fingers = static_cast<int>(fingers);
        }
        if (params.count("m") && number("m") != 1.0)
            throw NetlistError(origin + ": " + device.name + " has m other than 1; repeat the instance instead");
        cell.devices.push_back(device);
    }
    if (inside) throw NetlistError(origin + ": .subckt without .ends");
    throw NetlistError(origin + ": no subcircuit " + name);
}

Subcircuit read_subcircuit(const std::string &path, const std::string &name) {
    std::ifstream in(path);
    if (!in) throw NetlistError("cannot read schematic " + path);
    std::stringstream text;
    text << in.rdbuf();
    return parse_subcircuit(text.str(), name, path);
}

}  // namespace ovs
