#include <cmath>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::characterise;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::vector<std::string> tristate_ports{"Z", "A", "TE_B", "VDD", "VSS"};

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("probearc_tristate_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

Options options_in(const fs::path& folder, const std::string& netlist = netlist::default_netlist_path(),
                   const std::string& decks = source + "/decks") {
  Options options;
  options.netlist = netlist;
  options.decks_dir = decks;
  options.out_dir = folder.string();
  options.workers = 2;
  return options;
}

// TE_B rising lets go of Z. With A low the driver was pulling low, which is
// Liberty's rise table of a disable arc (0 to Z).
Stimulus disable_edge(bool was_low, double slew) {
  Stimulus s;
  s.timing_type = "three_state_disable";
  s.side = {{"A", !was_low}};
  s.slew = slew;
  s.rises_with_input = was_low;
  s.rise = was_low;
  s.fall = !was_low;
  plan_stimulus(s, 100e-12, 30e-12);
  return s;
}

// TE_B falling drives Z to the level of A (ebufn_2), from the other rail
Stimulus enable_edge(bool a, double slew, double load) {
  Stimulus s;
  s.timing_type = "three_state_enable";
  s.side = {{"A", a}};
  s.slew = slew;
  s.load = load;
  s.rises_with_input = !a;
  s.rise = a;
  s.fall = !a;
  plan_stimulus(s, 150e-12, 100e-12);
  return s;
}

}  // namespace

// SECOND DECK
// tests/cases/checks/ebufn_2_disable_hand.sp holds the pin with a precharged
// 1 nF capacitor and reads its current through a 0 V meter, where our deck
// holds it with an ideal source. The two enabled currents differ by a factor
// of 1.4, so 3% catches a swapped sense as well as a factor of 2.
TEST(DisableArc, Ebufn2AgreesWithAHandDeck) {
  auto folder = scratch("hand");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  std::vector<std::string> errors;
  auto ours = characteriser.measure("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z",
                                    {disable_edge(true, 96.6e-12), disable_edge(false, 96.6e-12)}, &errors);
  ASSERT_TRUE(ours[0] && ours[1]) << (errors.empty() ? "" : errors.front());

  spice::Setup setup;
  setup.run_root = (folder / "hand").string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = "ebufn_2_disable_hand";
  deck.text = read(source + "/tests/cases/checks/ebufn_2_disable_hand.sp");
  deck.points = {{"hand", {}, 1e-3, {"delay_0z", "delay_1z", "current_0z", "current_1z"}}};
  auto hand = runner.run(deck).points.front();
  ASSERT_TRUE(hand.ok) << hand.error;

  EXPECT_NEAR(ours[0]->cell_rise, hand.values.at("delay_0z"), 0.03 * hand.values.at("delay_0z"));
  EXPECT_NEAR(ours[1]->cell_fall, hand.values.at("delay_1z"), 0.03 * hand.values.at("delay_1z"));
  EXPECT_TRUE(std::isnan(ours[0]->cell_fall));
  EXPECT_TRUE(std::isnan(ours[1]->cell_rise));
  EXPECT_GT(ours[0]->rise_transition, 0);
  fs::remove_all(folder);
}

// TOTAL LOAD
// A three-state output's tables are indexed by the total load. Characterised
// at a total of 10 fF on the falling edge, the enable delay must agree within
// 1% with ebufn_2_enable_total_load.sp, which applies 10 fF less Z's measured
// fall capacitance as its own capacitor. Z's 4.9 fF is half the load, so an
// index taken as the external load gives about 99 ps against 88 ps. The rise
// and fall capacitances differ by 0.2 fF, which this bound cannot tell apart;
// OutputLoad's own test holds each edge to its own.
TEST(EnableArc, Ebufn2AtATotalLoadAgreesWithAHandDeck) {
  auto folder = scratch("total");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  const std::vector<std::map<std::string, bool>> disabled{{{"A", false}, {"TE_B", true}}, {{"A", true}, {"TE_B", true}}};
  auto [rise, fall] = characteriser.input_capacitance("sg13g2_ebufn_2", tristate_ports, "Z", {}, disabled, ChargeWindow::swing);
  OutputLoad load{rise, fall};
  const double total = 10e-15;
  const double grid = total - fall + load.least();
  ASSERT_NEAR(load.index(grid, false), total, 1e-21);

  Stimulus s = enable_edge(false, 96.6e-12, load.external(grid));
  std::vector<std::string> errors;
  auto ours = characteriser.measure("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {s}, &errors);
  ASSERT_TRUE(ours.front()) << (errors.empty() ? "" : errors.front());

  spice::Setup setup;
  setup.run_root = (folder / "hand").string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = "ebufn_2_enable_total_load";
  std::ostringstream external;
  external.precision(9);
  external << total - fall;
  deck.text = spice::render(read(source + "/tests/cases/characterise/ebufn_2_enable_total_load.sp"),
                            {{"external", external.str()}}, "ebufn_2_enable_total_load.sp");
  deck.points = {{"hand", {}, 1e-3, {"delay", "z_start"}}};
  auto hand = runner.run(deck).points.front();
  ASSERT_TRUE(hand.ok) << hand.error;
  std::cout << "ebufn_2 Z fall capacitance " << fall * 1e15 << " fF, rise " << rise * 1e15 << " fF; enable fall at "
            << total * 1e15 << " fF total: ours " << ours.front()->cell_fall * 1e12 << " ps, hand deck "
            << hand.values.at("delay") * 1e12 << " ps\n";

  EXPECT_GT(hand.values.at("z_start"), 1.1);
  EXPECT_NEAR(ours.front()->cell_fall, hand.values.at("delay"), 0.01 * hand.values.at("delay"));
  fs::remove_all(folder);
}

// Unequal capacitances in both orders: the grid starts at the smaller, where
// no external capacitor is applied, and each edge's index holds its own.
TEST(OutputLoad, EachEdgeIndexHoldsItsOwnCapacitance) {
  for (bool rise_larger : {true, false}) {
    OutputLoad load{rise_larger ? 5.1e-15 : 4.9e-15, rise_larger ? 4.9e-15 : 5.1e-15};
    EXPECT_DOUBLE_EQ(load.least(), 4.9e-15);
    EXPECT_EQ(load.external(4.9e-15), 0);
    EXPECT_NEAR(load.external(14.9e-15), 10e-15, 1e-24);
    EXPECT_NEAR(load.index(4.9e-15, true), load.rise, 1e-24);
    EXPECT_NEAR(load.index(4.9e-15, false), load.fall, 1e-24);
    EXPECT_NEAR(load.index(14.9e-15, true), 10e-15 + load.rise, 1e-24);
    EXPECT_NEAR(load.index(14.9e-15, false), 10e-15 + load.fall, 1e-24);
    EXPECT_THROW(load.external(4.8e-15), Error);
  }
  OutputLoad two_state;
  EXPECT_EQ(two_state.external(1e-15), 1e-15);
  EXPECT_EQ(two_state.index(1e-15, true), 1e-15);
  EXPECT_THROW(two_state.external(-1e-18), Error);
  EXPECT_THROW(two_state.external(std::nan("")), Error);
}

// THE 10% CRITERION
// Behavioural drivers whose current falls to a floor of 11% and 9% of its
// enabled value: the first never stops and fails after its window retries.
TEST(DisableArc, CurrentFloorJustPastTenPercentFails) {
  auto folder = scratch("floor");
  Characteriser characteriser(corner_named("tt"),
                              options_in(folder, source + "/tests/cases/checks/disable_floor.sp"));
  std::vector<std::string> errors;
  auto stuck = characteriser.measure("disable_floor_11", tristate_ports, "TE_B", "Z", {disable_edge(true, 96.6e-12)}, &errors);
  EXPECT_FALSE(stuck.front());
  ASSERT_EQ(errors.size(), 1u);

  errors.clear();
  auto stops = characteriser.measure("disable_floor_09", tristate_ports, "TE_B", "Z", {disable_edge(true, 96.6e-12)}, &errors);
  ASSERT_TRUE(stops.front()) << (errors.empty() ? "" : errors.front());
  EXPECT_GT(stops.front()->cell_rise, 0);
  fs::remove_all(folder);
}

// A driver that pushes current out of the pin asked for as a 0 to Z edge
TEST(DisableArc, SwappedSenseFails) {
  auto folder = scratch("disable_sense");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  Stimulus wrong = disable_edge(true, 96.6e-12);
  wrong.side = {{"A", true}};
  std::vector<std::string> errors;
  auto result = characteriser.measure("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {wrong}, &errors);
  EXPECT_FALSE(result.front());
  ASSERT_EQ(errors.size(), 1u);
  EXPECT_NE(errors.front().find("not a driver pulling low"), std::string::npos) << errors.front();
  fs::remove_all(folder);
}

// A copy of the disable template whose 10% crossing reads a vector that does
// not exist must fail the point
TEST(DisableArc, GarbledMeasureFails) {
  auto folder = scratch("disable_garbled");
  fs::path decks = folder / "decks";
  fs::create_directories(decks);
  for (const auto& entry : fs::directory_iterator(source + "/decks")) fs::copy(entry.path(), decks / entry.path().filename());
  std::string point = read((decks / "disable_point.ctl").string());
  const std::string original = "targ current_share val=";
  auto at = point.find(original);
  ASSERT_NE(at, std::string::npos);
  point.replace(at, original.size(), "targ nowhere_share val=");
  std::ofstream((decks / "disable_point.ctl").string()) << point;

  Characteriser characteriser(corner_named("tt"), options_in(folder, netlist::default_netlist_path(), decks.string()));
  std::vector<std::string> errors;
  auto result = characteriser.measure("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {disable_edge(true, 96.6e-12)}, &errors);
  EXPECT_FALSE(result.front());
  EXPECT_EQ(errors.size(), 1u);

  fs::remove(decks / "disable_point.ctl");
  EXPECT_THROW(Characteriser(corner_named("tt"), options_in(folder, netlist::default_netlist_path(), decks.string())), Error);
  fs::remove_all(folder);
}

// ENABLE ARCS
// Both cells, both states: the output is held at the other rail until the
// edge. A swapped sense holds the rail that the enabled driver leaves at once,
// and the point fails on its start level.
TEST(EnableArc, BothCellsDriveFromTheOtherRail) {
  auto folder = scratch("enable");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  for (const std::string cell : {"sg13g2_ebufn_2", "sg13g2_einvn_8"}) {
    const bool inverting = cell == "sg13g2_einvn_8";
    std::vector<Stimulus> stimuli;
    for (bool a : {false, true}) {
      Stimulus s = enable_edge(inverting ? !a : a, 96.6e-12, 10e-15);
      s.side = {{"A", a}};
      stimuli.push_back(s);
    }
    std::vector<std::string> errors;
    auto results = characteriser.measure(cell, tristate_ports, "TE_B", "Z", stimuli, &errors);
    for (std::size_t k = 0; k < results.size(); ++k) {
      ASSERT_TRUE(results[k]) << cell << ": " << (errors.empty() ? "" : errors.front());
      double delay = stimuli[k].rise ? results[k]->cell_rise : results[k]->cell_fall;
      EXPECT_GT(delay, 10e-12) << cell;
      EXPECT_LT(delay, 500e-12) << cell;
    }

    Stimulus wrong = stimuli.front();
    wrong.rises_with_input = !wrong.rises_with_input;
    errors.clear();
    auto failed = characteriser.measure(cell, tristate_ports, "TE_B", "Z", {wrong}, &errors);
    EXPECT_FALSE(failed.front()) << cell;
  }
  fs::remove_all(folder);
}

// A disabled output floats (ebufn_2 near 0.63 V with A low and 1.08 V with A
// high), so an A edge with TE_B high must fail rather than give a delay
TEST(EnableArc, FloatingOutputIsNeverRead) {
  auto folder = scratch("floating");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  Stimulus s;
  s.side = {{"TE_B", true}};
  s.slew = 96.6e-12;
  s.load = 10e-15;
  plan_stimulus(s, 100e-12, 50e-12);
  std::vector<std::string> errors;
  auto result = characteriser.measure("sg13g2_ebufn_2", tristate_ports, "A", "Z", {s}, &errors);
  EXPECT_FALSE(result.front());
  ASSERT_EQ(errors.size(), 1u);
  fs::remove_all(folder);
}

// One measurement never mixes arc types, because they need different decks
TEST(EnableArc, MixedTypesThrow) {
  auto folder = scratch("mixed");
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  std::vector<std::string> errors;
  EXPECT_THROW(characteriser.measure("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z",
                                     {enable_edge(true, 96.6e-12, 10e-15), disable_edge(true, 96.6e-12)}, &errors),
               Error);
  Stimulus unknown = enable_edge(true, 96.6e-12, 10e-15);
  unknown.timing_type = "three_state";
  EXPECT_THROW(characteriser.measure("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {unknown}, &errors), Error);
  fs::remove_all(folder);
}
