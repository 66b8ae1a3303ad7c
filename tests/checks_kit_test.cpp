#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "checks/checks.hpp"
#include "common/error.hpp"
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using namespace probearc;

namespace {

std::string read(const fs::path& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("probearc_kit_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// Median absolute error of one arc class from kit_tables_tt.md
double median_of(const std::string& report, const std::string& klass) {
  std::smatch match;
  std::regex line("## " + klass + "\n\nPoints compared: [0-9]+, [^.]*\\. Median absolute error: ([0-9.]+)%");
  if (!std::regex_search(report, match, line)) throw Error("no median for " + klass);
  return std::stod(match[1]);
}

// The kit's own ebufn_2 tables, with each table's index_2 moved up by the
// given share of the kit's pin capacitance of that edge. Written to a scratch
// folder only.
std::string shifted_copy(double shift_scale) {
  const auto corner = corner_named("tt");
  const auto kit = liberty::read_library(characterise::shipped_liberty_path(corner));
  liberty::Cell cell = liberty::find_cell(kit, "sg13g2_ebufn_2");
  for (auto& pin : cell.pins) {
    if (pin.three_state.empty()) continue;
    for (auto& timing : pin.timing) {
      std::optional<liberty::Table>* tables[] = {&timing.cell_rise, &timing.cell_fall, &timing.rise_transition,
                                                 &timing.fall_transition};
      for (int t = 0; t < 4; ++t) {
        double own = t % 2 == 0 ? *pin.rise_capacitance : *pin.fall_capacitance;
        for (double& load : (*tables[t])->index_2) load += shift_scale * own;
      }
    }
  }
  return liberty::write_library(kit.header, "probearc_kit_copy", {liberty::write_cell(cell)});
}

}  // namespace

// Both libraries index a three-state output's tables by the total load. A
// copy of the kit's tables as they stand agrees with the kit to the last
// digit, and a copy moved up by the pin capacitance misses by its slope.
TEST(KitComparison, ThreeStateTablesAreReadAtTheKitsOwnIndex) {
  auto folder = scratch("tristate");
  const auto corner = corner_named("tt");
  for (double shift : {0.0, 1.0}) {
    fs::path library = folder / ("copy_" + std::to_string(static_cast<int>(shift)) + ".lib");
    std::ofstream(library) << shifted_copy(shift);
    fs::path reports = folder / ("reports_" + std::to_string(static_cast<int>(shift)));
    checks::compare_kit(corner, netlist::default_netlist_path(), library.string(), {"sg13g2_ebufn_2"}, reports.string());
    const std::string report = read(reports / "kit_tables_tt.md");
    if (shift == 0.0) {
      EXPECT_LT(median_of(report, "three_state_enable delay"), 0.05) << report;
      EXPECT_LT(median_of(report, "combinational delay"), 0.05) << report;
    } else {
      EXPECT_GT(median_of(report, "three_state_enable delay"), 1.0) << report;
      EXPECT_GT(median_of(report, "combinational delay"), 1.0) << report;
    }
  }
  fs::remove_all(folder);
}

TEST(KitComparison, MissingLibraryFails) {
  auto folder = scratch("missing");
  EXPECT_THROW(checks::compare_kit(corner_named("tt"), netlist::default_netlist_path(),
                                   (folder / "none.lib").string(), {"sg13g2_ebufn_2"}, folder.string()),
               Error);
  fs::remove_all(folder);
}
