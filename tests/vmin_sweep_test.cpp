#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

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

}  // namespace

// A deck written by hand sweeps VDD over two inverters in 1 mV steps, one
// with its input tied low and one tied high. Its lowest VDD from which both
// outputs stay within 10% of their rails must match the bisection, which
// runs on a deck of its own, and the level that fails just below must be the
// one that the bisection names.
TEST(VminSweep, InverterBisectionMatchesAHandRunSweep) {
  fs::path folder = fs::temp_directory_path() / ("probearc_vmin_sweep_" + std::to_string(::getpid()));
  fs::remove_all(folder);

  spice::Setup setup;
  setup.run_root = (folder / "sweep").string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = "inv_1_sweep";
  deck.text = read_case("inv_1_sweep.sp");
  spice::Point point;
  point.tag = "sweep";
  const int count = 151;
  point.expected["points"] = count;
  for (int k = 0; k < count; ++k) {
    for (const char* name : {"vdd_", "high_", "low_"}) point.results.push_back(name + std::to_string(k));
  }
  deck.points.push_back(point);
  auto result = runner.run(deck);
  ASSERT_TRUE(result.points[0].ok) << result.points[0].error;
  const auto& values = result.points[0].values;

  // Lowest swept VDD with every higher one passing at both levels
  int lowest = -1;
  for (int k = count - 1; k >= 0; --k) {
    double vdd = values.at("vdd_" + std::to_string(k));
    bool high = values.at("high_" + std::to_string(k)) >= 0.9 * vdd;
    bool low = values.at("low_" + std::to_string(k)) <= 0.1 * vdd;
    if (!(high && low)) break;
    lowest = k;
  }
  ASSERT_GT(lowest, 0) << "the sweep passes at 50 mV or nowhere";
  double swept = values.at("vdd_" + std::to_string(lowest));
  double below = values.at("vdd_" + std::to_string(lowest - 1));
  bool low_fails_below = values.at("low_" + std::to_string(lowest - 1)) > 0.1 * below;
  bool high_fails_below = values.at("high_" + std::to_string(lowest - 1)) < 0.9 * below;

  vmin::Options options;
  options.decks_dir = std::string(PROBEARC_SOURCE_DIR) + "/decks";
  options.out_dir = (folder / "vmin").string();
  options.netlist = netlist::default_netlist_path();
  options.cache = false;
  auto cell = netlist::read_cell(options.netlist, "sg13g2_inv_1");
  auto bisected = vmin::run_cell(device::process_corner("tt"), cell, options, 0);
  ASSERT_EQ(bisected.arcs.size(), 1u);
  const auto& arc = bisected.arcs[0];
  ASSERT_TRUE(arc.first.found()) << arc.first.problem;

  // The bracket's upper end lies at most 2 mV above the edge, and the swept
  // VDD at most 1 mV above it
  EXPECT_NEAR(arc.first.vmin(), swept, 0.002) << "sweep " << swept << " V, bisection " << arc.first.vmin() << " V";
  EXPECT_TRUE(low_fails_below != high_fails_below);
  EXPECT_EQ(arc.deciding_level, low_fails_below ? '0' : '1');
  EXPECT_TRUE(arc.agrees);
  fs::remove_all(folder);
}
