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
const std::vector<std::string> nor4_ports{"Y", "A", "B", "C", "D", "VDD", "VSS"};
const std::map<std::string, bool> nor4_side{{"B", false}, {"C", false}, {"D", false}};

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("probearc_replay_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

ReplaySetup setup_in(const fs::path& folder, const std::string& decks = source + "/decks") {
  ReplaySetup setup;
  setup.netlist = netlist::default_netlist_path();
  setup.decks_dir = decks;
  setup.out_dir = folder.string();
  setup.workers = 2;
  return setup;
}

// nor4_2 A to Y at 285 ps and 3.65 fF; A falling makes Y rise.
ReplayEdge nor4_edge(bool input_rises) {
  ReplayEdge edge;
  edge.side = nor4_side;
  edge.slew = 285e-12;
  edge.load = 3.65e-15;
  edge.input_rises = input_rises;
  edge.output_rises = !input_rises;
  edge.expected_delay = 160e-12;
  edge.expected_transition = 100e-12;
  return edge;
}

}  // namespace

// MAX_CAPACITANCE JUDGEMENT

TEST(MaxCapacitanceJudge, JustInsideAndJustPastTwoPercentOnBothSides) {
  const double limit = 2.5074e-9;
  EXPECT_TRUE(judge_max_capacitance({{1.0199 * limit, "above"}}, limit, 0.02).passed);
  EXPECT_FALSE(judge_max_capacitance({{1.0201 * limit, "above"}}, limit, 0.02).passed);
  EXPECT_TRUE(judge_max_capacitance({{0.9801 * limit, "below"}}, limit, 0.02).passed);
  EXPECT_FALSE(judge_max_capacitance({{0.9799 * limit, "below"}}, limit, 0.02).passed);
  EXPECT_NEAR(judge_max_capacitance({{0.9 * limit, "below"}}, limit, 0.02).error, -0.1, 1e-12);
}

TEST(MaxCapacitanceJudge, TakesTheSlowerEdgeInEitherOrder) {
  const double limit = 2.5e-9;
  // Only the larger value is within 2%, so taking the smaller one fails.
  for (const auto& samples : {std::vector<TransitionSample>{{2.0e-9, "fast"}, {2.51e-9, "slow"}},
                              std::vector<TransitionSample>{{2.51e-9, "slow"}, {2.0e-9, "fast"}}}) {
    auto verdict = judge_max_capacitance(samples, limit, 0.02);
    EXPECT_TRUE(verdict.passed);
    EXPECT_DOUBLE_EQ(verdict.largest, 2.51e-9);
    EXPECT_EQ(verdict.where, "slow");
  }
  // And the larger one fails even when the smaller one would pass.
  for (const auto& samples : {std::vector<TransitionSample>{{2.5e-9, "on"}, {2.6e-9, "past"}},
                              std::vector<TransitionSample>{{2.6e-9, "past"}, {2.5e-9, "on"}}}) {
    auto verdict = judge_max_capacitance(samples, limit, 0.02);
    EXPECT_FALSE(verdict.passed);
    EXPECT_EQ(verdict.where, "past");
  }
}

TEST(MaxCapacitanceJudge, EmptyOrNotANumberFails) {
  const double limit = 2.5e-9;
  auto empty = judge_max_capacitance({}, limit, 0.02);
  EXPECT_FALSE(empty.passed);
  EXPECT_FALSE(empty.problem.empty());
  for (const auto& samples : {std::vector<TransitionSample>{{NAN, "nan"}, {2.5e-9, "on"}},
                              std::vector<TransitionSample>{{2.5e-9, "on"}, {NAN, "nan"}},
                              std::vector<TransitionSample>{{2.5e-9, "on"}, {-1e-9, "negative"}}}) {
    auto verdict = judge_max_capacitance(samples, limit, 0.02);
    EXPECT_FALSE(verdict.passed);
    EXPECT_FALSE(verdict.problem.empty());
  }
  EXPECT_FALSE(judge_max_capacitance({{2.5e-9, "on"}}, NAN, 0.02).passed);
  EXPECT_FALSE(judge_max_capacitance({{2.5e-9, "on"}}, 0, 0.02).passed);
}

// EDGE PLAN

TEST(EdgePlan, StepIsAFiftiethOfTheShorterWithAFloor) {
  EXPECT_DOUBLE_EQ(plan_edge(100e-12, 400e-12).max_step, 2e-12);
  EXPECT_DOUBLE_EQ(plan_edge(400e-12, 100e-12).max_step, 2e-12);
  EXPECT_DOUBLE_EQ(plan_edge(-100e-12, 400e-12).max_step, 2e-12);
  EXPECT_DOUBLE_EQ(plan_edge(1e-12, 400e-12).max_step, 0.05e-12);
  EXPECT_GT(plan_edge(100e-12, 400e-12).window, 900e-12);
  EXPECT_THROW(plan_edge(NAN, 400e-12), Error);
  EXPECT_THROW(plan_edge(100e-12, 0), Error);
}

// SECOND DECK
// The bench's nor4_2 Y rise against a deck written by hand with a PWL input of
// the driver waveform,
// a fixed 0.2 ps step and edge-qualified crossings. The Y fall of the other
// input edge differs by far more than 5%, so 1% catches a swapped edge.
TEST(ReplayBench, Nor4DelayAgreesWithAHandWrittenDeck) {
  auto folder = scratch("hand");
  ReplaySetup replay_setup = setup_in(folder);
  replay_setup.waveform = spice::read_driver_waveform(source + "/decks/driver_waveform.txt", 0.2, 0.8);
  ReplayBench bench(corner_named("tt"), replay_setup);
  std::vector<std::string> errors;
  auto ours = bench.run("sg13g2_nor4_2", nor4_ports, "A", "Y", {nor4_edge(false), nor4_edge(true)}, &errors);
  ASSERT_TRUE(ours[0]) << errors[0];
  ASSERT_TRUE(ours[1]) << errors[1];

  spice::Setup setup;
  setup.run_root = (folder / "hand").string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = "nor4_2_a_fall";
  deck.text = spice::render(read(source + "/tests/cases/checks/nor4_2_a_fall.sp"),
                            {{"netlist", netlist::default_netlist_path()},
                             {"edge", spice::pwl_numbers(replay_setup.waveform, 100e-12, 475e-12, 1.2, 0)}},
                            "nor4_2_a_fall.sp");
  deck.points = {{"hand", {}, 1e-3, {"delay", "transition"}}};
  auto hand = runner.run(deck).points.front();
  ASSERT_TRUE(hand.ok) << hand.error;
  double delay = hand.values.at("delay");

  EXPECT_NEAR(ours[0]->delay, delay, 0.01 * delay);
  EXPECT_NEAR(ours[0]->transition, hand.values.at("transition"), 0.01 * hand.values.at("transition"));
  EXPECT_GT(std::fabs(ours[1]->delay - delay), 0.05 * delay);
  fs::remove_all(folder);
}

// A WRONG EDGE
// The output of a falling Y edge starts low when A rises from DC, so asking
// for a rising Y there must fail.
TEST(ReplayBench, SwappedEdgeDirectionFails) {
  auto folder = scratch("swapped");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  ReplayEdge wrong = nor4_edge(true);
  wrong.output_rises = true;
  std::vector<std::string> errors;
  auto results = bench.run("sg13g2_nor4_2", nor4_ports, "A", "Y", {wrong}, &errors);
  EXPECT_FALSE(results.front());
  ASSERT_EQ(errors.size(), 1u);
  EXPECT_FALSE(errors.front().empty());
  fs::remove_all(folder);
}

// A GARBLED TEMPLATE
// A copy of the replay templates with one measure aimed at a net that does
// not exist must fail the point, never return a number.
TEST(ReplayBench, GarbledTemplateFails) {
  auto folder = scratch("garbled");
  fs::path decks = folder / "decks";
  fs::create_directories(decks);
  for (const char* name : {"replay.sp", "replay_point.ctl"}) fs::copy(source + "/decks/" + name, decks / name);
  std::string point = read((decks / "replay_point.ctl").string());
  const std::string aimed = "when v({{output}})={{out_mid}}";
  auto at = point.find(aimed);
  ASSERT_NE(at, std::string::npos);
  point.replace(at, aimed.size(), "when v(nowhere)={{out_mid}}");
  std::ofstream((decks / "replay_point.ctl").string()) << point;

  ReplayBench bench(corner_named("tt"), setup_in(folder, decks.string()));
  std::vector<std::string> errors;
  auto results = bench.run("sg13g2_nor4_2", nor4_ports, "A", "Y", {nor4_edge(false)}, &errors);
  EXPECT_FALSE(results.front());
  ASSERT_EQ(errors.size(), 1u);
  EXPECT_NE(errors.front().find(".log"), std::string::npos) << errors.front();
  fs::remove_all(folder);
}

TEST(ReplayBench, MissingTemplateFails) {
  auto folder = scratch("missing");
  EXPECT_THROW(ReplayBench(corner_named("tt"), setup_in(folder, (folder / "nodecks").string())), Error);
  fs::path decks = folder / "decks";
  fs::create_directories(decks);
  fs::copy(source + "/decks/replay.sp", decks / "replay.sp");
  EXPECT_THROW(ReplayBench(corner_named("tt"), setup_in(folder, decks.string())), Error);
  EXPECT_THROW(corner_named("nokit"), Error);
  fs::remove_all(folder);
}

// OLD TABLES
// The nor4_2 A to Y tables of the last release were measured with the Y rise
// following a Y fall in one transient. From DC that rise is slower by about
// 12% at 285 ps and 3.65 fF, which the replay must report as a cell_rise miss.
TEST(Replay, TwoEdgeNor4TablesMissOnCellRise) {
  auto folder = scratch("two_edge");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  std::string report = (folder / "replay.md").string();
  int status = replay(bench, source + "/tests/cases/checks/nor4_2_two_edge.lib", {"sg13g2_nor4_2"}, report,
                      {{0.285, 0.00365}});
  EXPECT_EQ(status, 1);

  std::string text = read(report);
  const std::string miss = "- sg13g2_nor4_2 A to Y cell_rise at 0.285 ns, 0.00365 pF: table ";
  auto at = text.find(miss);
  ASSERT_NE(at, std::string::npos) << text;
  double table = 0, simulated = 0;
  ASSERT_EQ(std::sscanf(text.c_str() + at + miss.size(), "%lf ps, ngspice %lf ps", &table, &simulated), 2) << text;
  EXPECT_NEAR(simulated, 179.4, 0.01 * 179.4);
  EXPECT_LT(table, 0.95 * simulated);
  EXPECT_EQ(text.find("could not be simulated"), std::string::npos) << text;
  fs::remove_all(folder);
}

TEST(Replay, MissingLibraryOrPointFails) {
  auto folder = scratch("no_library");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  std::string report = (folder / "replay.md").string();
  EXPECT_THROW(replay(bench, (folder / "none.lib").string(), {"sg13g2_nor4_2"}, report), Error);
  EXPECT_THROW(replay(bench, source + "/tests/cases/checks/nor4_2_two_edge.lib", {"sg13g2_nor4_2"}, report, {{0.285, NAN}}),
               Error);
  fs::remove_all(folder);
}

// WINDOW RETRIES
// Expecting 1 ps of delay and transition gives a window of 53 ps after the
// ramp. Y rising into 30 fF needs several hundred ps more, so it is measured
// on the third try (848 ps); into 300 fF it needs nanoseconds and fails after
// two retries, so each edge runs exactly three times.
TEST(ReplayBench, WindowRetriesStopAfterTwo) {
  auto folder = scratch("retry");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  ReplayEdge later = nor4_edge(false);
  later.slew = 18.6e-12;
  later.load = 30e-15;
  later.expected_delay = 1e-12;
  later.expected_transition = 1e-12;
  ReplayEdge never = later;
  never.load = 300e-15;
  std::vector<std::string> errors;
  auto results = bench.run("sg13g2_nor4_2", nor4_ports, "A", "Y", {later, never}, &errors);
  EXPECT_TRUE(results[0]) << errors[0];
  EXPECT_FALSE(results[1]);
  EXPECT_NE(errors[1].find("out of interval"), std::string::npos) << errors[1];
  EXPECT_NE(errors[1].find(".log"), std::string::npos) << errors[1];
  EXPECT_EQ(bench.transients(), 6);
  fs::remove_all(folder);
}

// MISREPORTED STOP
// This mux4_1 edge makes ngspice 45 print "Too many iterations without
// convergence" where `stop when` ends the run. The log check takes that as the
// planned stop, and the delay must match the run without the stop line
// (196.051 ps in a probe).
TEST(ReplayBench, MisreportedStopIsThePlannedStop) {
  auto folder = scratch("stop");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  ReplayEdge edge;
  edge.side = {{"A0", false}, {"A2", false}, {"A3", true}, {"S0", true}, {"S1", false}};
  edge.slew = 70.4e-12;
  edge.load = 2.714375e-15;
  edge.input_rises = false;
  edge.output_rises = false;
  edge.expected_delay = 1.9056122e-10;
  edge.expected_transition = 3.788083335e-11;
  std::vector<std::string> errors;
  auto results = bench.run("sg13g2_mux4_1", {"X", "A0", "A1", "A2", "A3", "S0", "S1", "VDD", "VSS"}, "A1", "X", {edge},
                           &errors);
  ASSERT_TRUE(results.front()) << errors.front();
  EXPECT_EQ(bench.transients(), 1);
  EXPECT_NEAR(results.front()->delay, 196.051e-12, 0.001e-12);
  fs::remove_all(folder);
}

// TRI-STATE CASES

namespace {

const std::vector<std::string> tristate_ports{"Z", "A", "TE_B", "VDD", "VSS"};

// TE_B falling enables Z; ebufn_2 drives A, einvn_8 drives !A.
ReplayEdge enable_edge(bool a, bool inverting) {
  ReplayEdge edge;
  edge.timing_type = "three_state_enable";
  edge.side = {{"A", a}};
  edge.slew = 96.6e-12;
  edge.load = 10e-15;
  edge.input_rises = false;
  edge.output_rises = inverting ? !a : a;
  edge.expected_delay = 80e-12;
  edge.expected_transition = 40e-12;
  return edge;
}

std::map<std::string, double> edge_values(double start) {
  return {{"delay", 80e-12}, {"span", -40e-12}, {"output_start", start}};
}

}  // namespace

// START LEVEL
// A disabled ebufn_2 output floats at 0.63 V (A=0) and 1.08 V (A=1) at DC.
// Neither may pass as the rail of a falling edge, whether combinational or
// enable; the limit is 2% of VDD (24 mV).
TEST(EdgeJudge, FloatingLevelIsNeverAStart) {
  for (const char* type : {"combinational", "three_state_enable"}) {
    ReplayEdge falling = enable_edge(false, false);
    falling.timing_type = type;
    EXPECT_TRUE(judge_edge_point(edge_values(1.2), falling, 1.2, 1).measurement) << type;
    EXPECT_TRUE(judge_edge_point(edge_values(1.2 - 0.0239), falling, 1.2, 1).measurement) << type;
    EXPECT_FALSE(judge_edge_point(edge_values(1.2 - 0.0241), falling, 1.2, 1).measurement) << type;
    for (double floating : {0.63, 1.08}) {
      auto verdict = judge_edge_point(edge_values(floating), falling, 1.2, 1);
      EXPECT_FALSE(verdict.measurement) << type << " " << floating;
      EXPECT_FALSE(verdict.retry);
      EXPECT_NE(verdict.reason.find("starts at"), std::string::npos) << verdict.reason;
    }
  }
  EXPECT_FALSE(judge_edge_point({{"delay", 80e-12}, {"span", -40e-12}}, enable_edge(false, false), 1.2, 1).measurement);
}

// ENABLE DECK LOGS
// Real ngspice logs of one enable deck of ebufn_2 (ebufn_2_make_logs.sh). In
// every variant only point e1 (A=1, Z rising from a 0 V hold) is changed.
class EnableLog : public ::testing::Test {
 protected:
  EnableLog() : folder_(scratch("enable_log")), bench_(corner_named("tt"), setup_in(folder_)) {}
  ~EnableLog() override { fs::remove_all(folder_); }

  std::vector<spice::PointResult> parse(const std::string& name) {
    std::vector<spice::Point> points{bench_.log_point("e0", enable_edge(false, false)),
                                     bench_.log_point("e1", enable_edge(true, false))};
    return spice::parse_log(read(source + "/tests/cases/checks/" + name), points, "deck.sp", "deck.log").points;
  }

  fs::path folder_;
  ReplayBench bench_;
};

TEST_F(EnableLog, CleanLogStartsAtBothHeldRails) {
  auto points = parse("ebufn_2_enable_clean.txt");
  ASSERT_TRUE(points[0].ok) << points[0].error;
  ASSERT_TRUE(points[1].ok) << points[1].error;
  auto falling = judge_edge_point(points[0].values, enable_edge(false, false), 1.2, 1);
  auto rising = judge_edge_point(points[1].values, enable_edge(true, false), 1.2, 1);
  ASSERT_TRUE(falling.measurement) << falling.reason;
  ASSERT_TRUE(rising.measurement) << rising.reason;
  EXPECT_DOUBLE_EQ(falling.measurement->start_level, 1.2);
  EXPECT_DOUBLE_EQ(rising.measurement->start_level, 0);
  EXPECT_NEAR(rising.measurement->delay, 83.6775e-12, 1e-16);
}

TEST_F(EnableLog, GarbledMeasureLineFailsItsPoint) {
  auto points = parse("ebufn_2_enable_garbled.txt");
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_NE(points[1].error.find("crss"), std::string::npos) << points[1].error;
}

TEST_F(EnableLog, MissingMeasureLineFailsItsPoint) {
  auto points = parse("ebufn_2_enable_missing.txt");
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_NE(points[1].error.find("cross_out_mid"), std::string::npos) << points[1].error;
}

// A misspelt hold leaves e0's 1.2 V hold in place, so e1 starts at the wrong rail.
TEST_F(EnableLog, MisspeltHoldFailsItsPoint) {
  auto points = parse("ebufn_2_enable_bad_hold.txt");
  EXPECT_TRUE(points[0].ok) << points[0].error;
  EXPECT_FALSE(points[1].ok);
  EXPECT_NE(points[1].error.find("hold_levl"), std::string::npos) << points[1].error;
}

// ENABLE EDGES IN NGSPICE
// Both states of ebufn_2 and einvn_8 at one point. The output must start
// exactly at the rail that .ic holds, and the bench must not be handed a
// disable edge.
TEST(ReplayBench, EnableEdgesStartAtTheHeldRail) {
  auto folder = scratch("enable");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  for (const char* cell : {"sg13g2_ebufn_2", "sg13g2_einvn_8"}) {
    bool inverting = std::string(cell) == "sg13g2_einvn_8";
    std::vector<ReplayEdge> edges{enable_edge(false, inverting), enable_edge(true, inverting)};
    std::vector<std::string> errors;
    auto results = bench.run(cell, tristate_ports, "TE_B", "Z", edges, &errors);
    for (std::size_t k = 0; k < edges.size(); ++k) {
      ASSERT_TRUE(results[k]) << cell << ": " << errors[k];
      EXPECT_NEAR(results[k]->start_level, edges[k].output_rises ? 0.0 : 1.2, 1e-6) << cell;
      EXPECT_GT(results[k]->delay, 10e-12) << cell;
      EXPECT_GT(results[k]->transition, 5e-12) << cell;
    }
  }
  EXPECT_EQ(bench.transients(), 4);

  ReplayEdge disable = enable_edge(false, false);
  disable.timing_type = "three_state_disable";
  EXPECT_THROW(bench.run("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {disable}, nullptr), Error);
  disable.timing_type = "three_state";
  EXPECT_THROW(bench.run("sg13g2_ebufn_2", tristate_ports, "TE_B", "Z", {disable}, nullptr), Error);
  fs::remove_all(folder);
}

// An enable edge asked for the wrong direction starts at the rail that the
// driver then holds, so no threshold is ever crossed: three runs, no value.
TEST(ReplayBench, SwappedEnableEdgeFails) {
  auto folder = scratch("enable_swapped");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  ReplayEdge wrong = enable_edge(true, true);
  wrong.output_rises = !wrong.output_rises;
  std::vector<std::string> errors;
  auto results = bench.run("sg13g2_einvn_8", tristate_ports, "TE_B", "Z", {wrong}, &errors);
  EXPECT_FALSE(results.front());
  EXPECT_NE(errors.front().find("out of interval"), std::string::npos) << errors.front();
  EXPECT_EQ(bench.transients(), 3);
  fs::remove_all(folder);
}

// FLOATING OUTPUT
// A to Z with TE_B high leaves Z floating. Neither A edge may give a value.
TEST(ReplayBench, FloatingOutputIsNeverMeasured) {
  auto folder = scratch("floating");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  std::vector<ReplayEdge> edges;
  for (bool rises : {true, false}) {
    ReplayEdge edge;
    edge.side = {{"TE_B", true}};
    edge.slew = 96.6e-12;
    edge.load = 10e-15;
    edge.input_rises = rises;
    edge.output_rises = rises;
    edge.expected_delay = 120e-12;
    edge.expected_transition = 50e-12;
    edges.push_back(edge);
  }
  std::vector<std::string> errors;
  auto results = bench.run("sg13g2_ebufn_2", tristate_ports, "A", "Z", edges, &errors);
  EXPECT_FALSE(results[0]) << results[0]->delay;
  EXPECT_FALSE(results[1]) << results[1]->delay;
  fs::remove_all(folder);
}
