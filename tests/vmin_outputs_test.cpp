#include <filesystem>

#include <gtest/gtest.h>
#include <unistd.h>

#include "device/devices.hpp"
#include "netlist/netlist.hpp"
#include "vmin/vmin.hpp"

using namespace probearc;
namespace fs = std::filesystem;

// Readings of Y and X share VDD, role and vector, so a key without the output
// would give A to Y the readings of X
TEST(VminOutputs, EachOutputKeepsItsOwnReadings) {
  fs::path folder = fs::temp_directory_path() / ("probearc_vmin_outputs_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  vmin::Options options;
  options.decks_dir = std::string(PROBEARC_SOURCE_DIR) + "/decks";
  options.out_dir = folder.string();
  options.netlist = std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/vmin/two_outputs.spice";
  auto corner = device::process_corner("tt");

  auto both = vmin::run_cell(corner, netlist::read_cell(options.netlist, "sg13g2_two_1"), options, 0);
  auto alone = vmin::run_cell(corner, netlist::read_cell(options.netlist, "sg13g2_one_1"), options, 0);
  const vmin::ArcResult* to_y = nullptr;
  const vmin::ArcResult* to_x = nullptr;
  for (const auto& arc : both.arcs) {
    if (arc.output == "Y") to_y = &arc;
    if (arc.output == "X") to_x = &arc;
  }
  ASSERT_TRUE(to_y && to_x);
  ASSERT_EQ(alone.arcs.size(), 1u);
  ASSERT_TRUE(to_y->first.found()) << to_y->first.problem;
  ASSERT_TRUE(to_x->first.found()) << to_x->first.problem;
  ASSERT_TRUE(alone.arcs[0].first.found()) << alone.arcs[0].first.problem;
  EXPECT_NEAR(to_y->first.vmin(), alone.arcs[0].first.vmin(), 0.002);
  EXPECT_EQ(to_y->deciding_why.find("X "), std::string::npos) << to_y->deciding_why;
  fs::remove_all(folder);
}
