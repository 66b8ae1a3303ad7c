#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <sstream>

#include <unistd.h>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "checks/checks.hpp"
#include "checks/replay_bench.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::checks;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/checks/";
const std::vector<std::string> tristate_ports{"Z", "A", "TE_B", "VDD", "VSS"};

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("probearc_disable_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

ReplaySetup setup_in(const fs::path& folder, const std::string& netlist = netlist::default_netlist_path(),
                     const std::string& decks = source + "/decks") {
  ReplaySetup setup;
  setup.netlist = netlist;
  setup.decks_dir = decks;
  setup.out_dir = folder.string();
  setup.workers = 2;
  return setup;
}

// TE_B rising disables Z. A driver that pulls low before the edge makes the
// 0 to Z edge (output_rises).
ReplayEdge disable_edge(bool pulling_low, double slew = 96.6e-12) {
  ReplayEdge edge;
  edge.timing_type = "three_state_disable";
  edge.side = {{"A", false}};
  edge.slew = slew;
  edge.load = 10e-15;
  edge.input_rises = true;
  edge.output_rises = pulling_low;
  edge.expected_delay = 50e-12;
  edge.expected_transition = 30e-12;
  return edge;
}

// ebufn_2 pulls low with A=0; einvn_8 pulls low with A=1.
ReplayEdge cell_edge(bool a, bool inverting, double slew = 96.6e-12) {
  ReplayEdge edge = disable_edge(inverting ? a : !a, slew);
  edge.side = {{"A", a}};
  return edge;
}

std::map<std::string, double> values(double enabled, double final_share, double spread = 0) {
  return {{"delay", 60e-12}, {"span", 20e-12}, {"enabled", enabled}, {"enabled_spread", spread}, {"final_share", final_share}};
}

}  // namespace

// JUDGEMENT

TEST(DisableJudge, EnabledCurrentSignMustMatchTheEdge) {
  // Into the pin means pulling low, so 0 to Z
  EXPECT_TRUE(judge_disable_point(values(2.8e-4, 0.001), disable_edge(true), 1).measurement);
  EXPECT_TRUE(judge_disable_point(values(-1.9e-4, 0.001), disable_edge(false), 1).measurement);
  for (auto [enabled, pulling_low] : {std::pair{2.8e-4, false}, std::pair{-1.9e-4, true}, std::pair{0.0, true},
                                      std::pair{0.0, false}, std::pair{std::nan(""), true}}) {
    auto verdict = judge_disable_point(values(enabled, 0.001), disable_edge(pulling_low), 1);
    EXPECT_FALSE(verdict.measurement) << enabled << " " << pulling_low;
    EXPECT_FALSE(verdict.retry);
  }
}

TEST(DisableJudge, CurrentLeftJustPastTenPercentRetries) {
  auto inside = judge_disable_point(values(2.8e-4, 0.0999), disable_edge(true), 1);
  ASSERT_TRUE(inside.measurement) << inside.reason;
  EXPECT_DOUBLE_EQ(inside.measurement->final_share, 0.0999);
  for (double share : {0.1001, -0.1001, 0.5}) {
    auto past = judge_disable_point(values(2.8e-4, share), disable_edge(true), 1);
    EXPECT_FALSE(past.measurement) << share;
    EXPECT_TRUE(past.retry) << share;
  }
}

TEST(DisableJudge, UnsteadyEnabledCurrentFails) {
  EXPECT_TRUE(judge_disable_point(values(2.8e-4, 0.001, 0.0099 * 2.8e-4), disable_edge(true), 1).measurement);
  EXPECT_FALSE(judge_disable_point(values(2.8e-4, 0.001, 0.0101 * 2.8e-4), disable_edge(true), 1).measurement);
  EXPECT_FALSE(judge_disable_point(values(-1.9e-4, 0.001, 0.0101 * 1.9e-4), disable_edge(false), 1).measurement);
}

TEST(DisableJudge, MissingOrWrongOrderFails) {
  auto partial = values(2.8e-4, 0.001);
  partial.erase("final_share");
  EXPECT_FALSE(judge_disable_point(partial, disable_edge(true), 1).measurement);
  auto backwards = values(2.8e-4, 0.001);
  backwards["span"] = -20e-12;
  EXPECT_FALSE(judge_disable_point(backwards, disable_edge(true), 1).measurement);
  auto derated = judge_disable_point(values(2.8e-4, 0.001), disable_edge(true), 0.5);
  ASSERT_TRUE(derated.measurement);
  EXPECT_DOUBLE_EQ(derated.measurement->transition, 40e-12);
}

// DISABLE DECK LOGS
// Real ngspice logs of one disable deck of ebufn_2 (ebufn_2_make_logs.sh). In
// every variant only point e1 (A=1, 1 to Z) is changed.
class DisableLog : public ::testing::Test {
 protected:
  DisableLog() : folder_(scratch("log")), bench_(corner_named("tt"), setup_in(folder_)) {}
  ~DisableLog() override { fs::remove_all(folder_); }

  std::vector<spice::PointResult> parse(const std::string& name) {
    std::vector<spice::Point> points{bench_.log_point("e0", cell_edge(false, false)),
                                     bench_.log_point("e1", cell_edge(true, false))};
    return spice::parse_log(read(cases + name), points, "deck.sp", "deck.log").points;
  }

  fs::path folder_;
  DisableBench bench_;
};

TEST_F(DisableLog, CleanLogMeasuresBothEdges) {
  auto points = parse("ebufn_2_disable_clean.txt");
  ASSERT_TRUE(points[0].ok) << points[0].error;
  ASSERT_TRUE(points[1].ok) << points[1].error;
  auto low = judge_disable_point(points[0].values, cell_edge(false, false), 1);
  auto high = judge_disable_point(points[1].values, cell_edge(true, false), 1);
  ASSERT_TRUE(low.measurement) << low.reason;
  ASSERT_TRUE(high.measurement) << high.reason;
  EXPECT_NEAR(low.measurement->delay, 67.4073e-12, 1e-16);
  EXPECT_NEAR(high.measurement->delay, 26.2581e-12, 1e-16);
  EXPECT_GT(low.measurement->enabled_current, 0);
  EXPECT_LT(high.measurement->enabled_current, 0);

  // The same log read with the edges swapped must fail on the current's sign
  EXPECT_FALSE(judge_disable_point(points[0].values, cell_edge(true, false), 1).measurement);
  EXPECT_FALSE(judge_disable_point(points[1].values, cell_edge(false, false), 1).measurement);
}

TEST_F(DisableLog, GarbledMeasureLineFailsItsPoint) {
  auto points = parse("ebufn_2_disable_garbled.txt");
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_NE(points[1].error.find("'fal'"), std::string::npos) << points[1].error;
}

TEST_F(DisableLog, MissingMeasureLineFailsItsPoint) {
  auto points = parse("ebufn_2_disable_missing.txt");
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_NE(points[1].error.find("off_tenth"), std::string::npos) << points[1].error;
}

TEST_F(DisableLog, MissingEnabledCurrentLineFailsItsPoint) {
  auto points = parse("ebufn_2_disable_missing_mean.txt");
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_NE(points[1].error.find("pin_mean"), std::string::npos) << points[1].error;
}

// TEN PERCENT CRITERION
// Behavioural cells (disable_floor.sp) whose pin current falls linearly with
// TE_B to 11% or 9% of its enabled value. At 100 ps slew the ramp lasts
// 166.67 ps. With a 9% floor the share passes 80%, 20% and 10% at 21.98%,
// 87.91% and 98.90% of the ramp, so the delay is 48.90% of the ramp from its
// 50% point (81.50 ps) and the transition 65.93% (109.89 ps).
TEST(DisableBench, FloorAtElevenPercentNeverCrosses) {
  auto folder = scratch("floor_11");
  DisableBench bench(corner_named("tt"), setup_in(folder, cases + "disable_floor.sp"));
  ReplayEdge edge = disable_edge(true, 100e-12);
  edge.expected_delay = 80e-12;
  edge.expected_transition = 110e-12;
  std::vector<std::string> errors;
  auto results = bench.run("disable_floor_11", tristate_ports, "TE_B", "Z", {edge}, &errors);
  EXPECT_FALSE(results.front());
  EXPECT_NE(errors.front().find("off_tenth"), std::string::npos) << errors.front();
  EXPECT_NE(errors.front().find("out of interval"), std::string::npos) << errors.front();
  EXPECT_EQ(bench.transients(), 3);
  fs::remove_all(folder);
}

TEST(DisableBench, FloorAtNinePercentCrossesWhereTheRampSays) {
  auto folder = scratch("floor_09");
  DisableBench bench(corner_named("tt"), setup_in(folder, cases + "disable_floor.sp"));
  ReplayEdge edge = disable_edge(true, 100e-12);
  edge.expected_delay = 80e-12;
  edge.expected_transition = 110e-12;
  std::vector<std::string> errors;
  auto results = bench.run("disable_floor_09", tristate_ports, "TE_B", "Z", {edge}, &errors);
  ASSERT_TRUE(results.front()) << errors.front();
  const double ramp = 100e-12 / 0.6;
  EXPECT_NEAR(results.front()->delay, (1 - 0.01 / 0.91 - 0.5) * ramp, 0.2e-12);
  EXPECT_NEAR(results.front()->transition, (0.71 / 0.91 - 0.11 / 0.91) * ramp, 0.2e-12);
  EXPECT_NEAR(results.front()->enabled_current, 0.5e-3, 1e-9);
  EXPECT_NEAR(results.front()->final_share, 0.09, 1e-4);
  EXPECT_EQ(bench.transients(), 1);
  fs::remove_all(folder);
}

// The pushing cell sources current out of the pin, so it is a 1 to Z edge
// and its 0 to Z request must fail, in both orders of the two requests.
TEST(DisableBench, SwappedSenseFails) {
  auto folder = scratch("sense");
  DisableBench bench(corner_named("tt"), setup_in(folder, cases + "disable_floor.sp"));
  ReplayEdge right = disable_edge(false, 100e-12), wrong = disable_edge(true, 100e-12);
  for (const auto& edges : {std::vector<ReplayEdge>{right, wrong}, std::vector<ReplayEdge>{wrong, right}}) {
    std::vector<std::string> errors;
    auto results = bench.run("disable_push_09", tristate_ports, "TE_B", "Z", edges, &errors);
    for (std::size_t k = 0; k < edges.size(); ++k) {
      if (edges[k].output_rises) {
        EXPECT_FALSE(results[k]);
        EXPECT_NE(errors[k].find("not a driver pulling low"), std::string::npos) << errors[k];
      } else {
        ASSERT_TRUE(results[k]) << errors[k];
        EXPECT_NEAR(results[k]->enabled_current, -0.5e-3, 1e-9);
      }
    }
  }
  fs::remove_all(folder);
}

// REAL CELLS
// Both disable edges of ebufn_2 and einvn_8 at one point: the current must
// stop, and its sign must match the edge that the state makes.
TEST(DisableBench, Ebufn2AndEinvn8CurrentsStop) {
  auto folder = scratch("cells");
  DisableBench bench(corner_named("tt"), setup_in(folder));
  for (const char* cell : {"sg13g2_ebufn_2", "sg13g2_einvn_8"}) {
    bool inverting = std::string(cell) == "sg13g2_einvn_8";
    std::vector<ReplayEdge> edges{cell_edge(false, inverting, 18.6e-12), cell_edge(true, inverting, 18.6e-12)};
    std::vector<std::string> errors;
    auto results = bench.run(cell, tristate_ports, "TE_B", "Z", edges, &errors);
    for (std::size_t k = 0; k < edges.size(); ++k) {
      ASSERT_TRUE(results[k]) << cell << ": " << errors[k];
      EXPECT_LT(std::fabs(results[k]->final_share), 0.1) << cell;
      EXPECT_EQ(results[k]->enabled_current > 0, edges[k].output_rises) << cell;
      EXPECT_GT(std::fabs(results[k]->enabled_current), 50e-6) << cell;
      EXPECT_GT(results[k]->delay, 5e-12) << cell;
      EXPECT_GT(results[k]->transition, 2e-12) << cell;
    }
  }
  EXPECT_EQ(bench.transients(), 4);

  ReplayEdge enable = cell_edge(false, false);
  enable.timing_type = "three_state_enable";
  EXPECT_THROW(bench.run("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {enable}, nullptr), Error);
  fs::remove_all(folder);
}

// HAND DECK
// ebufn_2_disable_hand.sp holds each pin with a 1 nF capacitor precharged by
// .ic, reads the enabled current at one instant before a PWL edge and crosses
// the signed current. 0 to Z is about 2.6 times 1 to Z at this slew, so 3%
// catches a factor of 2 and a swapped sense.
TEST(DisableBench, AgreesWithTheHandDeck) {
  auto folder = scratch("hand");
  DisableBench bench(corner_named("tt"), setup_in(folder));
  std::vector<std::string> errors;
  auto ours = bench.run("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {cell_edge(false, false), cell_edge(true, false)},
                        &errors);
  ASSERT_TRUE(ours[0]) << errors[0];
  ASSERT_TRUE(ours[1]) << errors[1];

  spice::Setup setup;
  setup.run_root = (folder / "hand").string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = "ebufn_2_disable_hand";
  deck.text = read(cases + "ebufn_2_disable_hand.sp");
  deck.points = {{"hand", {}, 1e-3, {"delay_0z", "delay_1z", "current_0z", "current_1z"}}};
  auto hand = runner.run(deck).points.front();
  ASSERT_TRUE(hand.ok) << hand.error;
  const double low = hand.values.at("delay_0z"), high = hand.values.at("delay_1z");

  EXPECT_NEAR(ours[0]->delay, low, 0.03 * low);
  EXPECT_NEAR(ours[1]->delay, high, 0.03 * high);
  EXPECT_GT(low, 1.5 * high);
  EXPECT_GT(hand.values.at("current_0z"), 0);
  EXPECT_LT(hand.values.at("current_1z"), 0);
  fs::remove_all(folder);
}

// TEMPLATES

TEST(DisableBench, MissingTemplateFails) {
  auto folder = scratch("missing");
  fs::path decks = folder / "decks";
  fs::create_directories(decks);
  fs::copy(source + "/decks/replay_disable.sp", decks / "replay_disable.sp");
  EXPECT_THROW(DisableBench(corner_named("tt"), setup_in(folder, netlist::default_netlist_path(), decks.string())),
               Error);
  fs::remove_all(folder);
}

// A copy of the point template whose 10% crossing is aimed at a vector that
// does not exist must fail the point, never give a number.
TEST(DisableBench, GarbledTemplateFails) {
  auto folder = scratch("garbled");
  fs::path decks = folder / "decks";
  fs::create_directories(decks);
  for (const char* name : {"replay_disable.sp", "replay_disable_point.ctl"}) fs::copy(source + "/decks/" + name, decks / name);
  std::string point = read((decks / "replay_disable_point.ctl").string());
  const std::string aimed = "when pin_share={{tenth_fraction}}";
  auto at = point.find(aimed);
  ASSERT_NE(at, std::string::npos);
  point.replace(at, aimed.size(), "when nowhere={{tenth_fraction}}");
  std::ofstream((decks / "replay_disable_point.ctl").string()) << point;

  DisableBench bench(corner_named("tt"),
                     setup_in(folder, cases + "disable_floor.sp", decks.string()));
  ReplayEdge edge = disable_edge(true, 100e-12);
  std::vector<std::string> errors;
  auto results = bench.run("disable_floor_09", tristate_ports, "TE_B", "Z", {edge}, &errors);
  EXPECT_FALSE(results.front());
  EXPECT_NE(errors.front().find(".log"), std::string::npos) << errors.front();
  fs::remove_all(folder);
}

// TRI-STATE LIBRARY
// ebufn_2_tristate.lib holds flat tables at the values that the two benches
// measured at 0.0966 ns and an external 0.01 pF for the A to Z, enable and
// disable arcs. Z holds 0.005 pF of its own on either edge, so its tables are
// read at a total of 0.015 pF. Replayed at that point every class must pass.
// Its max_capacitance (0.02 pF) was not searched, so its row must be measured
// and is expected to miss. With the disable arc's rise and fall tables
// swapped, the disable delays (67.4 ps and 26.3 ps) must miss.
TEST(Replay, TriStateTablesOfEbufn2) {
  auto folder = scratch("library");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  const std::string library = cases + "ebufn_2_tristate.lib";
  std::string report = (folder / "replay.md").string();
  EXPECT_EQ(replay(bench, library, {"sg13g2_ebufn_2"}, report, {{0.0966, 0.015}}), 1);
  std::string text = read(report);
  for (const char* klass : {"| combinational delay |", "| combinational transition |", "| three_state_enable delay |",
                            "| three_state_enable transition |", "| three_state_disable delay |",
                            "| three_state_disable transition |"})
    EXPECT_NE(text.find(klass), std::string::npos) << klass << "\n" << text;
  EXPECT_NE(text.find("Points that miss (1):"), std::string::npos) << text;
  EXPECT_NE(text.find("- sg13g2_ebufn_2 Z max_capacitance 0.02 pF: largest transition"), std::string::npos) << text;
  EXPECT_NE(text.find("| sg13g2_ebufn_2 | Z | 0.02 | 4 |"), std::string::npos) << text;

  // SWAPPED DISABLE TABLES
  std::string swapped = read(library);
  auto disable = swapped.find("timing_type : three_state_disable;");
  ASSERT_NE(disable, std::string::npos);
  auto rise = swapped.find("cell_rise (", disable), fall = swapped.find("cell_fall (", disable);
  ASSERT_LT(rise, fall);
  swapped.replace(fall, 9, "cell_rise");
  swapped.replace(rise, 9, "cell_fall");
  std::string swapped_library = (folder / "swapped.lib").string();
  std::ofstream(swapped_library) << swapped;
  std::string swapped_report = (folder / "swapped.md").string();
  EXPECT_EQ(replay(bench, swapped_library, {"sg13g2_ebufn_2"}, swapped_report, {{0.0966, 0.015}}), 1);
  text = read(swapped_report);
  EXPECT_NE(text.find("- sg13g2_ebufn_2 TE_B to Z three_state_disable cell_rise at 0.0966 ns, 0.015 pF: table 26.2581 ps"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("- sg13g2_ebufn_2 TE_B to Z three_state_disable cell_fall at 0.0966 ns, 0.015 pF: table 67.4073 ps"),
            std::string::npos)
      << text;
  EXPECT_EQ(text.find("could not be simulated"), std::string::npos) << text;
  fs::remove_all(folder);
}

// A total load below Z's own 0.005 pF is refused before any run, whether it
// is a given point or the smallest index of a table.
TEST(Replay, TriStateLoadBelowThePinCapacitanceIsRefused) {
  auto folder = scratch("below");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  const std::string library = cases + "ebufn_2_tristate.lib";
  auto refusal = [&](const std::string& path, const std::vector<std::pair<double, double>>& points) {
    try {
      replay(bench, path, {"sg13g2_ebufn_2"}, (folder / "replay.md").string(), points);
    } catch (const Error& error) {
      return std::string(error.what());
    }
    return std::string();
  };
  std::string text = refusal(library, {{0.0966, 0.0049}});
  EXPECT_NE(text.find("the load index 0.0049 is below the three-state output's own capacitance 0.005"),
            std::string::npos)
      << text;

  std::string low = read(library);
  const std::string first = "index_2 (\"0.005, 0.0234\");";
  low.replace(low.find(first), first.size(), "index_2 (\"0.004, 0.0234\");");
  const std::string low_library = (folder / "low.lib").string();
  std::ofstream(low_library) << low;
  text = refusal(low_library, {});
  EXPECT_NE(text.find("A to Z cell_rise: the load index 0.004 is below"), std::string::npos) << text;
  EXPECT_EQ(bench.transients(), 0);
  fs::remove_all(folder);
}
