#include <cstdlib>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <limits>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "cell/device_rules.h"
#include "ovgen/generate.h"

namespace {

void usage() {
    std::cerr << "usage: ovgen --cell NAME.toml --gds OUT.gds --lef OUT.lef [--kit ihp-sg13g2] [--rlimit N] [--seed N] [--trace]\n"
                 "             [--shapes OUT.txt] [--report OUT.json]\n"
                 "       ovgen --site-lef OUT.lef [--kit ihp-sg13g2]\n";
}

}  // namespace

int main(int argc, char **argv) {
    std::string kit = "ihp-sg13g2", cell_path, gds_path, lef_path, site_path, shapes_path, report_path;
    ovs::GenerateLimits limits;
    std::vector<std::string> args(argv + 1, argv + argc);
    try {
        for (size_t i = 0; i < args.size(); ++i) {
            auto next = [&]() -> std::string {
                if (i + 1 >= args.size()) throw std::invalid_argument(args[i] + " needs a value");
                return args[++i];
            };
            if (args[i] == "--kit") kit = next();
            else if (args[i] == "--cell") cell_path = next();
            else if (args[i] == "--gds") gds_path = next();
            else if (args[i] == "--lef") lef_path = next();
            else if (args[i] == "--site-lef") site_path = next();
            else if (args[i] == "--shapes") shapes_path = next();
            else if (args[i] == "--report") report_path = next();
            else if (args[i] == "--rlimit") {
                auto count = std::stoull(next());
                if (count == 0 || count > std::numeric_limits<unsigned>::max())
                    throw std::invalid_argument("--rlimit must be between 1 and " +
                                                std::to_string(std::numeric_limits<unsigned>::max()));
                limits.total_rlimit = static_cast<double>(count);
            }
            else if (args[i] == "--trace") limits.trace = true;
            else if (args[i] == "--seed") limits.solver.seed = static_cast<unsigned>(std::stoul(next()));
            else throw std::invalid_argument("unknown option " + args[i]);
        }
        if (site_path.empty() && (cell_path.empty() || gds_path.empty() || lef_path.empty()))
            throw std::invalid_argument("--cell, --gds and --lef go together");

        const char *pdk_root = std::getenv("PDK_ROOT");
        std::string root = pdk_root ? pdk_root : "";
        auto rules = ovs::Rules::load(root, kit);
        auto pitches = ovs::read_tech_lef(ovs::tech_lef_path(root, kit));
        auto row = ovs::make_template(rules, pitches.metal2, pitches.metal1);

        if (!site_path.empty()) ovs::write_site_lef(row, "ovs_hv", site_path);
        if (cell_path.empty()) return 0;

        auto cell = ovs::read_cell(cell_path);
        ovs::check_device_sizes(rules, cell);
        auto result = ovs::generate_cell(row, cell, limits);
        ovs::write_gds(result.layout, gds_path);
        ovs::write_lef(result.layout, "ovs_hv", lef_path);
        if (!shapes_path.empty()) ovs::write_shapes(result.layout, shapes_path);
        int devices = 0;
        for (auto &item : cell.items) devices += item.kind == ovs::ItemKind::mos;
        const char *wiring = result.wiring == ovs::WiringEnd::whole   ? "least"
                             : result.wiring == ovs::WiringEnd::spent ? "cut on its count"
                                                                      : "as found";
        if (!report_path.empty()) {
            nlohmann::json report = {{"cell", cell.name},           {"devices", devices},
                                     {"sites", result.sites},       {"bound_sites", result.bound_sites},
                                     {"proven", result.proven},     {"low_sites", result.low_sites},
                                     {"solves", result.solves},     {"rlimit", result.rlimit_used},
                                     {"shortened", result.shortened}, {"wiring", wiring}};
            std::ofstream out(report_path);
            out << report.dump(2) << "\n";
            if (!out) throw std::runtime_error("cannot write " + report_path);
        }
        double width = result.layout.width / 1000.0, height = result.layout.height / 1000.0;
        std::string least = result.proven ? "proven least"
                                           : "least not proven (" + std::to_string(result.low_sites) + " to " +
                                                 std::to_string(result.sites) + " sites)";
        std::printf("%s: %d site%s, %.2f x %.2f um, %.2f um2, bound %d sites, %s, %d placement solves, %.0f rlimit units, %s, wiring %s\n",
                    cell.name.c_str(), result.sites, result.sites == 1 ? "" : "s", width, height, width * height,
                    result.bound_sites, least.c_str(), result.solves, result.rlimit_used,
                    result.shortened ? "placement shortened" : "placement as found", wiring);
        return 0;
    } catch (const std::invalid_argument &error) {
        std::cerr << "ovgen: " << error.what() << "\n";
        usage();
        return 2;
    } catch (const std::exception &error) {
        std::cerr << "ovgen: " << error.what() << "\n";
        return 1;
    }
}
