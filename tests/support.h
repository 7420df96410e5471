#pragma once

#include <cstdlib>
#include <exception>
#include <filesystem>
#include <functional>
#include <iostream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <utility>

#include "place/place.h"
#include "rules/rules.h"
#include "template/row_template.h"

namespace check {

inline int failures = 0;
inline int passes = 0;

inline void record(bool ok, const std::string &message, const char *file, int line) {
    if (ok) {
        ++passes;
        std::cout << "ok: " << message << "\n";
    } else {
        ++failures;
        std::cout << "FAIL " << file << ":" << line << ": " << message << "\n";
    }
}

// Passes only when the statement throws Error with needle in its message.
template <typename Error>
void expect_error(const std::string &what, const std::function<void()> &statement, const std::string &needle,
                  const char *file, int line) {
    try {
        statement();
    } catch (const Error &error) {
        std::string message = error.what();
        bool named = message.find(needle) != std::string::npos;
        record(named, what + " fails with: " + message + (named ? "" : " (expected the message to name '" + needle + "')"),
               file, line);
        return;
    } catch (const std::exception &error) {
        record(false, what + " fails with an error of the wrong kind: " + error.what(), file, line);
        return;
    }
    record(false, what + " was accepted, but must fail", file, line);
}

// Runs a test body; an escaping exception is a failure, never a pass.
inline int run(const std::function<void()> &body) {
    try {
        body();
    } catch (const std::exception &error) {
        ++failures;
        std::cout << "FAIL: unexpected error: " << error.what() << "\n";
    }
    std::cout << passes << " checks passed, " << failures << " failed\n";
    return failures == 0 && passes > 0 ? 0 : 1;
}

// KIT
inline const std::string kit = "ihp-sg13g2";

inline std::string pdk_root() {
    const char *root = std::getenv("PDK_ROOT");
    if (!root || !*root) throw std::runtime_error("PDK_ROOT is not set, so the kit's rule table cannot be read");
    return root;
}

inline ovs::RowTemplate kit_row(const ovs::Rules &rules) {
    auto pitches = ovs::read_tech_lef(ovs::tech_lef_path(pdk_root(), kit));
    return ovs::make_template(rules, pitches.metal2, pitches.metal1);
}

// The first placement of the cell, widening one site at a time from one site to its
// most, and the width in sites where it was found.
inline std::pair<ovs::PlaceResult, int> narrowest_placement(const ovs::RowTemplate &row, const ovs::CellSpec &cell) {
    ovs::SolverLimits limits;
    ovs::PlaceResult placed;
    int sites = 1;
    for (; sites <= cell.max_sites; ++sites) {
        placed = ovs::place_cell(row, cell, 2 * sites, {}, limits);
        if (placed.status == ovs::PlaceStatus::placed) break;
    }
    return {placed, sites};
}

// The folder of test inputs, given as the first argument.
inline std::string cases_folder(int argc, char **argv) {
    if (argc < 2) throw std::runtime_error("usage: TEST CASES_FOLDER");
    return argv[1];
}

// A fresh folder for files that a test writes, given as the second argument.
inline std::string run_folder(int argc, char **argv) {
    if (argc < 3) throw std::runtime_error("usage: TEST CASES_FOLDER RUN_FOLDER");
    std::filesystem::remove_all(argv[2]);
    std::filesystem::create_directories(argv[2]);
    return argv[2];
}

}  // namespace check

#define CHECK(condition, message)                                                \
    do {                                                                         \
        std::ostringstream check_text;                                           \
        check_text << message;                                                   \
        check::record(static_cast<bool>(condition), check_text.str(), __FILE__, __LINE__); \
    } while (0)

#define EXPECT_ERROR(Error, what, needle, statement) \
    check::expect_error<Error>(what, [&]() { (void)(statement); }, needle, __FILE__, __LINE__)
