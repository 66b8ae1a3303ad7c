#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/corner.hpp"
#include "common/error.hpp"
#include "device/devices.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"
#include "vmin/vmin.hpp"

using namespace probearc;
namespace fs = std::filesystem;

namespace {

std::string read_case(const std::string& name) {
  std::ifstream in(std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/vmin/" + name);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Lowest swept VDD from which both outputs stay within 10% of their rails,
// and the levels that fail one step below it
struct SweepEdge {
  double vdd = 0;
  bool low_fails_below = false, high_fails_below = false;
};

SweepEdge run_sweep(const fs::path& folder, const std::string& case_name) {
  spice::Setup setup;
  setup.run_root = (folder / "sweep").string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = fs::path(case_name).stem().string();
  deck.text = read_case(case_name);
  spice::Point point;
  point.tag = "sweep";
  const int count = 151;
  point.expected["points"] = count;
  for (int k = 0; k < count; ++k) {
    for (const char* name : {"vdd_", "high_", "low_"}) point.results.push_back(name + std::to_string(k));
  }
  deck.points.push_back(point);
  auto result = runner.run(deck);
  if (!result.points[0].ok) throw Error(case_name + ": " + result.points[0].error);
  const auto& values = result.points[0].values;

  int lowest = -1;
  for (int k = count - 1; k >= 0; --k) {
    double vdd = values.at("vdd_" + std::to_string(k));
    bool high = values.at("high_" + std::to_string(k)) >= 0.9 * vdd;
    bool low = values.at("low_" + std::to_string(k)) <= 0.1 * vdd;
    if (!(high && low)) break;
    lowest = k;
  }
  if (lowest <= 0) throw Error(case_name + ": the sweep passes at 50 mV or nowhere");
  SweepEdge edge;
  edge.vdd = values.at("vdd_" + std::to_string(lowest));
  double below = values.at("vdd_" + std::to_string(lowest - 1));
  edge.low_fails_below = values.at("low_" + std::to_string(lowest - 1)) > 0.1 * below;
  edge.high_fails_below = values.at("high_" + std::to_string(lowest - 1)) < 0.9 * below;
  return edge;
}

vmin::CellResult bisect_inverter(const fs::path& folder, const Corner& corner) {
  vmin::Options options;
  options.decks_dir = std::string(PROBEARC_SOURCE_DIR) + "/decks";
  options.out_dir = (folder / "vmin").string();
  options.netlist = netlist::default_netlist_path();
  options.cache = false;
  auto cell = netlist::read_cell(options.netlist, "sg13g2_inv_1");
  return vmin::run_cell(corner, cell, options, 0);
}

// The bracket's upper end lies at most 2 mV above the edge, and the swept
// VDD at most 1 mV above it. The level that fails just below the sweep's
// edge must be the one that the bisection names.
void expect_sweep_agrees(const fs::path& folder, const Corner& corner, const std::string& case_name) {
  SweepEdge swept = run_sweep(folder, case_name);
  auto bisected = bisect_inverter(folder, corner);
  ASSERT_EQ(bisected.arcs.size(), 1u);
  const auto& arc = bisected.arcs[0];
  ASSERT_TRUE(arc.first.found()) << arc.first.problem;

  EXPECT_NEAR(arc.first.vmin(), swept.vdd, 0.002) << "sweep " << swept.vdd << " V, bisection " << arc.first.vmin() << " V";
  EXPECT_TRUE(swept.low_fails_below != swept.high_fails_below);
  EXPECT_EQ(arc.deciding_level, swept.low_fails_below ? '0' : '1');
  EXPECT_TRUE(arc.agrees);
  ::testing::Test::RecordProperty("sweep_mV", std::to_string(swept.vdd * 1e3));
  ::testing::Test::RecordProperty("bisection_mV", std::to_string(arc.first.vmin() * 1e3));
  ::testing::Test::RecordProperty("repeat_mV", std::to_string(arc.repeat.vmin() * 1e3));
  ::testing::Test::RecordProperty("deciding_level", std::string(1, arc.deciding_level));
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("probearc_vmin_sweep_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  return folder;
}

}  // namespace

// A deck written by hand sweeps VDD over two inverters in 1 mV steps, one
// with its input tied low and one tied high, and the bisection runs on a
// deck of its own.
TEST(VminSweep, InverterBisectionMatchesAHandRunSweep) {
  fs::path folder = scratch("tt");
  expect_sweep_agrees(folder, device::process_corner("tt"), "inv_1_sweep.sp");
  fs::remove_all(folder);
}

// Vmin of the slow Liberty corner runs at ss and 125 C, whatever its supply
TEST(VminSweep, InverterBisectionAtSs125CMatchesAHandRunSweep) {
  const Corner condition = vmin_condition(corner_named("slow_1p08V_125C"));
  EXPECT_EQ(condition.name, "ss_125C");
  EXPECT_EQ(condition.section, "mos_ss");
  EXPECT_EQ(condition.temperature, 125);
  EXPECT_EQ(condition.vdd, 1.2);

  fs::path folder = scratch("ss_125C");
  expect_sweep_agrees(folder, condition, "inv_1_sweep_ss_125C.sp");
  fs::remove_all(folder);
}
