#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "checks/offset.hpp"
#include "checks/replay_bench.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::checks;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/offset/";

// offset_ebufn_2.lib holds tables that are linear in slew and load, so
// OpenSTA's lookup is exact: delay = intercept + load_slope * (load + pin
// capacitance) + slew_slope * slew, in ns and pF. Z adds 4 fF to a rising edge
// and 7 fF to a falling one, and the load index of each table starts at the
// capacitance of its edge, as a total load does. The enable rise is negative
// at the slow slew.
struct Line {
  double intercept, load_slope, slew_slope;
  double at(double slew, double capacitance) const { return intercept + load_slope * capacitance + slew_slope * slew; }
};
constexpr double kRiseCapacitance = 0.004, kFallCapacitance = 0.007;
constexpr Line kCombinationalRise{0.08, 3.0, 0.04}, kCombinationalFall{0.09, 2.5, 0.05};
constexpr Line kEnableRise{0.05, 3.0, -0.1}, kEnableFall{0.08, 3.5, 0.02};

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  auto at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("no '" + from + "' to replace");
  return text.replace(at, from.size(), to);
}

// Runs go beside the test binary, inside the build folder.
fs::path run_folder(const std::string& name) {
  fs::path folder = fs::canonical("/proc/self/exe").parent_path() / "runs_offset" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// Two decks per arc, so that both workers run.
ReplaySetup setup_in(const fs::path& folder) {
  ReplaySetup setup;
  setup.netlist = netlist::default_netlist_path();
  setup.decks_dir = source + "/decks";
  setup.out_dir = folder.string();
  setup.workers = 2;
  setup.edges_per_deck = 6;
  return setup;
}

OffsetSetup runs_in(const fs::path& folder) {
  OffsetSetup setup;
  setup.tcl = source + "/sta/tristate_offset.tcl";
  setup.run_folder = (folder / "sta").string();
  return setup;
}

// An executable that prints a given text in place of OpenSTA
std::string fake_sta(const fs::path& folder, const std::string& text) {
  std::ofstream(folder / "dcalc.txt") << text;
  const fs::path script = folder / "fake_sta";
  std::ofstream(script) << "#!/bin/sh\ncat '" << (folder / "dcalc.txt").string() << "'\n";
  fs::permissions(script, fs::perms::owner_all);
  return script.string();
}

const DcalcEdge& edge_of(const std::vector<DcalcEdge>& edges, double slew, double load, const std::string& from,
                         const std::string& to_edge) {
  for (const auto& edge : edges)
    if (std::fabs(edge.set_slew - slew) < 1e-9 && std::fabs(edge.load - load) < 1e-9 && edge.from == from &&
        edge.to_edge == to_edge)
      return edge;
  throw std::runtime_error("no edge " + from + " " + to_edge);
}

const Line& line_of(bool enable, bool output_rises) {
  if (enable) return output_rises ? kEnableRise : kEnableFall;
  return output_rises ? kCombinationalRise : kCombinationalFall;
}

void expect_parse_error(const std::string& text, const std::string& reason) {
  try {
    parse_dcalc(text, "sta.log");
    ADD_FAILURE() << "parsed, but must fail with '" << reason << "'";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(reason), std::string::npos) << error.what();
    EXPECT_NE(std::string(error.what()).find("sta.log"), std::string::npos) << error.what();
  }
}

void expect_slew_error(const std::string& text, const std::string& reason) {
  const auto edges = parse_dcalc(text, "sta.log");
  try {
    check_dcalc_slews(edges, "sta.log");
    ADD_FAILURE() << "slews accepted, but must fail with '" << reason << "'";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(reason), std::string::npos) << error.what();
  }
}

template <typename Run>
void expect_error(Run run, const std::string& reason) {
  try {
    run();
    ADD_FAILURE() << "passed, but must fail with '" << reason << "'";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(reason), std::string::npos) << error.what();
  }
}

OffsetRow row_of(double slew, double load, double offset, double spice_delay) {
  return offset_row(slew, load, load + 4e-15, spice_delay + offset, spice_delay);
}

OffsetTable table_of(const std::string& cell, bool output_rises, std::vector<OffsetRow> rows) {
  return OffsetTable{cell, "Z", "TE_B", "three_state_enable", output_rises, {{"A", output_rises}}, rows, "sta.log"};
}

}  // namespace

// REPORT_DCALC PARSER
// offset_ebufn_2_dcalc.txt is what OpenSTA 3.1.0 printed for
// sta/tristate_offset.tcl on offset_ebufn_2.lib.
TEST(OffsetDcalcParser, ReadsEveryArcEdgeOfTheCapturedOutput) {
  const auto edges = parse_dcalc(read(cases + "offset_ebufn_2_dcalc.txt"), "capture");
  ASSERT_EQ(edges.size(), 36u);   // 2 slews and 3 loads, each with 2 combinational, 2 enable and 2 disable edges

  const auto& rise = edge_of(edges, 0.0966, 0.001, "A", "^");
  EXPECT_EQ(rise.arc_type, "combinational");
  EXPECT_EQ(rise.from_edge, "^");
  EXPECT_EQ(rise.to, "Z");
  EXPECT_DOUBLE_EQ(rise.slew, 0.0966);
  EXPECT_DOUBLE_EQ(rise.total_capacitance, 0.005);
  EXPECT_DOUBLE_EQ(rise.delay, 0.098864);
  EXPECT_EQ(rise.line, 6);

  const auto& slow_enable = edge_of(edges, 2.5074, 0.001, "TE_B", "Z1");
  EXPECT_EQ(slow_enable.arc_type, "tristate enable");
  EXPECT_EQ(slow_enable.from_edge, "v");
  EXPECT_DOUBLE_EQ(slow_enable.slew, 2.5074);
  EXPECT_DOUBLE_EQ(slow_enable.delay, -0.18574);
  EXPECT_EQ(slow_enable.line, 603);

  const auto& enable = edge_of(edges, 0.0966, 0.05, "TE_B", "Z0");
  EXPECT_DOUBLE_EQ(enable.total_capacitance, 0.057);

  const auto& disable = edge_of(edges, 2.5074, 0.01, "TE_B", "0Z");
  EXPECT_EQ(disable.arc_type, "tristate disable");
  EXPECT_DOUBLE_EQ(disable.delay, 0.07);
}

// OpenSTA must look every table up at the slew set and at the external load
// plus the pin capacitance of the edge's direction.
TEST(OffsetDcalcParser, CapturedLookupsMatchTheHandValuesAtBothSlews) {
  const auto edges = parse_dcalc(read(cases + "offset_ebufn_2_dcalc.txt"), "capture");
  int checked = 0;
  for (double slew : {0.0966, 2.5074})
    for (double load : {0.001, 0.01, 0.05})
      for (const auto& [from, to_edge] : std::vector<std::pair<std::string, std::string>>{
               {"A", "^"}, {"A", "v"}, {"TE_B", "Z1"}, {"TE_B", "Z0"}}) {
        const auto& edge = edge_of(edges, slew, load, from, to_edge);
        const bool rises = to_edge == "^" || to_edge == "Z1";
        const double pin = rises ? kRiseCapacitance : kFallCapacitance;
        EXPECT_NEAR(edge.total_capacitance, load + pin, 1e-9);
        EXPECT_NEAR(edge.delay, line_of(from == "TE_B", rises).at(slew, load + pin), 0.1e-3)   // ns
            << from << " " << to_edge << " at " << slew << " ns and " << load << " pF";
        ++checked;
      }
  EXPECT_EQ(checked, 24);
  EXPECT_NEAR(edge_of(edges, 2.5074, 0.001, "TE_B", "Z1").delay, -0.18574, 0.1e-3);
}

TEST(OffsetDcalcParser, GarbledOrMissingLinesFail) {
  const std::string text = read(cases + "offset_ebufn_2_dcalc.txt");
  const std::string first_delay = "Delay = 0.098864\n";

  expect_parse_error(replace(text, first_delay, "Delay = 0.09s864\n"), "garbled value");
  expect_parse_error(replace(text, first_delay, ""), "no Delay line");
  expect_parse_error(replace(text, first_delay, first_delay + first_delay), "second Delay line");
  expect_parse_error(replace(text, "|       total_output_net_capacitance = 0.005000\n", ""),
                     "no total_output_net_capacitance");
  expect_parse_error(replace(text, "------- input_net_transition = 2.507400\n", ""), "no input_net_transition");
  expect_parse_error(replace(text, "------- input_net_transition = 0.096600\n", "------- input_net_transition = x\n"),
                     "garbled table axis");
  expect_parse_error(replace(text, "probearc slew = 2.5074 load = 0.01\n", "probearc slew = 2.5074 load = ten\n"),
                     "garbled marker line");
  expect_parse_error(replace(text, "probearc slew = 2.5074 load = 0.01\n", "probearc slew = -2.5074 load = 0.01\n"),
                     "garbled marker line");
  expect_parse_error(replace(text, "probearc slew = 2.5074 load = 0.01\n", "probearc load = 0.01\n"),
                     "garbled marker line");
  expect_parse_error(replace(text, "probearc slew = 0.0966 load = 0.001\n", ""), "arc before any `probearc slew` line");
  expect_parse_error(replace(text, "Arc type: combinational\n", ""), "without an Arc type");
  expect_parse_error(replace(text, "PVT scale factor", "PVT derate"), "unparsed line");
  expect_parse_error(replace(text, "A ^ -> Z ^", "A ^ => Z ^"), "unparsed line");
  expect_parse_error("Warning 1140: offset_ebufn_2.lib line 1, library probearc_tt already exists.\n" + text,
                     "OpenSTA reported");
  expect_parse_error(replace(text, "probearc done\n", ""), "stops before `probearc done`");
  expect_parse_error(text.substr(0, text.find("probearc slew = 2.5074")), "stops before `probearc done`");
  expect_parse_error(text.substr(0, text.find("Delay = -0.185740")), "stops before `probearc done`");
  expect_parse_error(text + "Library: probearc_tt\n", "output after `probearc done`");
  expect_parse_error("probearc slew = 0.0966 load = 0.001\nprobearc done\n", "no arc");
  expect_parse_error("", "stops before `probearc done`");
}

// OpenSTA prints six digits, so one in the last digit is just past the limit.
TEST(OffsetDcalcSlews, EachSlewMustBeTheOneSet) {
  const std::string text = read(cases + "offset_ebufn_2_dcalc.txt");
  EXPECT_NO_THROW(check_dcalc_slews(parse_dcalc(text, "sta.log"), "sta.log"));

  expect_slew_error(replace(text, "input_net_transition = 0.096600", "input_net_transition = 0.096601"),
                    "sta.log:6: OpenSTA used an input slew of 0.096601 ns, not 0.0966 ns");
  expect_slew_error(replace(text, "input_net_transition = 2.507400", "input_net_transition = 2.507399"),
                    "sta.log:495: OpenSTA used an input slew of 2.507399 ns, not 2.5074 ns");
  // Tables of one slew under the marker of the other, both ways
  expect_slew_error(replace(text, "probearc slew = 2.5074 load = 0.001", "probearc slew = 0.0966 load = 0.001"),
                    "input slew of 2.5074 ns, not 0.0966 ns");
  expect_slew_error(replace(text, "probearc slew = 0.0966 load = 0.05", "probearc slew = 2.5074 load = 0.05"),
                    "input slew of 0.0966 ns, not 2.5074 ns");
}


// OFFSET ARITHMETIC
TEST(OffsetRow, SignedOffsetInBothDirections) {
  const auto slow = offset_row(0.0966e-9, 1e-15, 5e-15, 110e-12, 100e-12);
  EXPECT_NEAR(slow.pin_capacitance, 4e-15, 1e-21);
  EXPECT_NEAR(slow.offset, 10e-12, 1e-18);
  EXPECT_NEAR(slow.verdict.share, 2.0, 1e-9);
  EXPECT_FALSE(slow.verdict.passed);
  EXPECT_DOUBLE_EQ(slow.slew, 0.0966e-9);

  const auto fast = offset_row(0.0966e-9, 1e-15, 5e-15, 97e-12, 100e-12);
  EXPECT_NEAR(fast.offset, -3e-12, 1e-18);
  EXPECT_NEAR(fast.verdict.share, 0.6, 1e-9);
  EXPECT_TRUE(fast.verdict.passed);

  const auto mixed = offset_row(2.5074e-9, 50e-15, 57e-15, 200e-12, 250e-12);
  EXPECT_NEAR(mixed.pin_capacitance, 7e-15, 1e-21);
  EXPECT_NEAR(mixed.offset, -50e-12, 1e-18);
  EXPECT_NEAR(mixed.verdict.bound, 12.5e-12, 1e-21);
}

TEST(OffsetRow, TotalJustBelowTheLoadAndBadNumbersFail) {
  EXPECT_NEAR(offset_row(0.0966e-9, 10e-15, 10e-15 - 0.9e-18, 100e-12, 100e-12).pin_capacitance, 0, 1e-30);
  EXPECT_THROW(offset_row(0.0966e-9, 10e-15, 10e-15 - 1.1e-18, 100e-12, 100e-12), Error);
  EXPECT_THROW(offset_row(0.0966e-9, 10e-15, NAN, 100e-12, 100e-12), Error);
  EXPECT_THROW(offset_row(0.0966e-9, 10e-15, 14e-15, 100e-12, INFINITY), Error);
  EXPECT_THROW(offset_row(0.0966e-9, 10e-15, 14e-15, NAN, 100e-12), Error);
  EXPECT_THROW(offset_row(0.0966e-9, 0, 4e-15, 100e-12, 100e-12), Error);
  EXPECT_THROW(offset_row(0, 10e-15, 14e-15, 100e-12, 100e-12), Error);
  EXPECT_THROW(offset_row(NAN, 10e-15, 14e-15, 100e-12, 100e-12), Error);
}

// UNSEEN-POINT BOUND
namespace {

// Both delays in ps, OpenSTA first
void expect_judged(double sta_ps, double spice_ps, double bound_ps, bool passed) {
  const auto verdict = judge_offset(sta_ps * 1e-12, spice_ps * 1e-12);
  EXPECT_NEAR(verdict.bound, bound_ps * 1e-12, 1e-21) << sta_ps << " against " << spice_ps;
  EXPECT_NEAR(verdict.share, std::fabs(sta_ps - spice_ps) / bound_ps, 1e-9) << sta_ps << " against " << spice_ps;
  EXPECT_EQ(verdict.passed, passed) << sta_ps << " against " << spice_ps;
}

}  // namespace

TEST(OffsetBound, FivePercentJustInsideAndJustPast) {
  expect_judged(104.99, 100, 5, true);
  expect_judged(105.01, 100, 5, false);
  expect_judged(95.01, 100, 5, true);
  expect_judged(94.99, 100, 5, false);
}

// 5% of 30 ps is 1.5 ps, so the floor rules.
TEST(OffsetBound, TwoPicosecondFloorJustInsideAndJustPast) {
  expect_judged(31.99, 30, 2, true);
  expect_judged(32.01, 30, 2, false);
  expect_judged(28.01, 30, 2, true);
  expect_judged(27.99, 30, 2, false);
  expect_judged(1.99, 0, 2, true);
  expect_judged(-2.01, 0, 2, false);
}

// A slow enable edge: 5% of the magnitude at -188.5 ps, the floor at -20 ps
TEST(OffsetBound, NegativeDelaysByTheSameRule) {
  expect_judged(-179.1, -188.5, 9.425, true);
  expect_judged(-179.05, -188.5, 9.425, false);
  expect_judged(-197.9, -188.5, 9.425, true);
  expect_judged(-197.95, -188.5, 9.425, false);
  expect_judged(-18.01, -20, 2, true);
  expect_judged(-17.99, -20, 2, false);
  expect_judged(-21.99, -20, 2, true);
  expect_judged(-22.01, -20, 2, false);
}

TEST(OffsetBound, DelayThatIsNotANumberFails) {
  EXPECT_THROW(judge_offset(NAN, 100e-12), Error);
  EXPECT_THROW(judge_offset(100e-12, INFINITY), Error);
}

// PIN CAPACITANCE
// OpenSTA prints 0.001 fF, and 0.0015 fF is allowed either way.
TEST(OffsetPinCapacitance, RisingEdgeJustInsideAndJustPast) {
  EXPECT_NO_THROW(check_added_capacitance(1e-15, 5e-15 + 1.4e-18, 4e-15, true, "here"));
  EXPECT_NO_THROW(check_added_capacitance(1e-15, 5e-15 - 1.4e-18, 4e-15, true, "here"));
  expect_error([] { check_added_capacitance(1e-15, 5e-15 + 1.6e-18, 4e-15, true, "sta.log:6: here"); },
               "sta.log:6: here: OpenSTA added 4.0016 fF to the external load, but our Liberty's rise_capacitance of "
               "the output is 4 fF");
  expect_error([] { check_added_capacitance(1e-15, 5e-15 - 1.6e-18, 4e-15, true, "here"); },
               "OpenSTA added 3.9984 fF to the external load, but our Liberty's rise_capacitance of the output is 4 fF");
}

TEST(OffsetPinCapacitance, FallingEdgeJustInsideAndJustPast) {
  EXPECT_NO_THROW(check_added_capacitance(10e-15, 17e-15 + 1.4e-18, 7e-15, false, "here"));
  EXPECT_NO_THROW(check_added_capacitance(10e-15, 17e-15 - 1.4e-18, 7e-15, false, "here"));
  expect_error([] { check_added_capacitance(10e-15, 17e-15 + 1.6e-18, 7e-15, false, "here"); },
               "OpenSTA added 7.0016 fF to the external load, but our Liberty's fall_capacitance of the output is 7 fF");
  expect_error([] { check_added_capacitance(10e-15, 17e-15 - 1.6e-18, 7e-15, false, "here"); },
               "OpenSTA added 6.9984 fF to the external load, but our Liberty's fall_capacitance of the output is 7 fF");
}

// A library that OpenSTA reads without the pin's capacitance, and bad numbers
TEST(OffsetPinCapacitance, NothingAddedOrNotANumberFails) {
  expect_error([] { check_added_capacitance(10e-15, 10e-15, 4e-15, true, "here"); },
               "OpenSTA added 0 fF to the external load, but our Liberty's rise_capacitance of the output is 4 fF");
  EXPECT_NO_THROW(check_added_capacitance(10e-15, 10e-15, 0, true, "here"));
  EXPECT_THROW(check_added_capacitance(10e-15, NAN, 4e-15, true, "here"), Error);
  EXPECT_THROW(check_added_capacitance(NAN, 14e-15, 4e-15, false, "here"), Error);
  EXPECT_THROW(check_added_capacitance(10e-15, 14e-15, INFINITY, false, "here"), Error);
}

// SUMMARY
// The large offset is well inside its bound, and the small one is past it.
TEST(OffsetSummary, WorstShareAndLargestOffsetInBothOrders) {
  const OffsetRow large = row_of(0.0966e-9, 50e-15, 15e-12, 400e-12);   // 0.75 of 20 ps
  const OffsetRow small = row_of(2.5074e-9, 1e-15, -3e-12, 20e-12);     // 1.5 of 2 ps
  for (bool swapped : {false, true}) {
    const std::vector<OffsetTable> tables{
        table_of("sg13g2_ebufn_2", true, swapped ? std::vector{small, large} : std::vector{large, small})};
    const auto summaries = summarise_offsets(tables, {"sg13g2_ebufn_2"});
    ASSERT_EQ(summaries.size(), 1u);
    EXPECT_EQ(summaries[0].worst.row, swapped ? 0u : 1u);
    EXPECT_EQ(summaries[0].largest.row, swapped ? 1u : 0u);
    EXPECT_EQ(summaries[0].rows, 2u);
    EXPECT_EQ(summaries[0].misses, 1u);
  }

  // Across tables, in both orders
  const OffsetRow inside = row_of(0.0966e-9, 1e-15, 4e-12, 100e-12);    // 0.8 of 5 ps
  for (bool swapped : {false, true}) {
    const auto first = table_of("sg13g2_ebufn_2", true, {inside, large});
    const auto second = table_of("sg13g2_ebufn_2", false, {small});
    const std::vector<OffsetTable> tables = swapped ? std::vector{second, first} : std::vector{first, second};
    const auto summary = summarise_offsets(tables, {"sg13g2_ebufn_2"}).at(0);
    const std::size_t first_at = swapped ? 1 : 0, second_at = swapped ? 0 : 1;
    EXPECT_EQ(summary.worst.table, second_at);
    EXPECT_EQ(summary.worst.row, 0u);
    EXPECT_EQ(summary.largest.table, first_at);
    EXPECT_EQ(summary.largest.row, 1u);
    EXPECT_EQ(summary.rows, 3u);
    EXPECT_EQ(summary.misses, 1u);
  }

  // Equal values keep the first
  OffsetRow equal = inside;
  equal.offset = -inside.offset;
  for (const auto& rows : {std::vector{inside, equal}, std::vector{equal, inside}}) {
    const auto summary = summarise_offsets({table_of("sg13g2_ebufn_2", true, rows)}, {"sg13g2_ebufn_2"})[0];
    EXPECT_EQ(summary.worst.row, 0u);
    EXPECT_EQ(summary.largest.row, 0u);
    EXPECT_EQ(summary.misses, 0u);
  }
}

TEST(OffsetSummary, CellsApartAndNoRowAtAll) {
  const OffsetRow inside = row_of(0.0966e-9, 1e-15, 1e-12, 50e-12);
  const OffsetRow past = row_of(2.5074e-9, 1e-15, 156e-12, -188e-12);
  const std::vector<OffsetTable> tables{table_of("sg13g2_ebufn_2", true, {inside}),
                                        table_of("sg13g2_einvn_2", true, {past})};
  const auto summaries = summarise_offsets(tables, {"sg13g2_einvn_2", "sg13g2_ebufn_2"});
  ASSERT_EQ(summaries.size(), 2u);
  EXPECT_EQ(summaries[0].cell, "sg13g2_einvn_2");
  EXPECT_EQ(summaries[0].worst.table, 1u);
  EXPECT_EQ(summaries[0].misses, 1u);
  EXPECT_EQ(summaries[1].worst.table, 0u);
  EXPECT_EQ(summaries[1].misses, 0u);

  EXPECT_THROW(summarise_offsets(tables, {"sg13g2_ebufn_4"}), Error);
  EXPECT_THROW(summarise_offsets({table_of("sg13g2_ebufn_2", true, {})}, {"sg13g2_ebufn_2"}), Error);
}

TEST(OffsetSummary, MissesListedInTableOrder) {
  const std::vector<OffsetTable> tables{
      table_of("sg13g2_ebufn_2", true,
               {row_of(0.0966e-9, 1e-15, 2e-12, 52e-12), row_of(2.5074e-9, 1e-15, 156.5e-12, -188.5e-12)}),
      table_of("sg13g2_einvn_2", false, {row_of(0.0966e-9, 10e-15, -2.2e-12, 20e-12)})};
  const auto misses = offset_misses(tables);
  ASSERT_EQ(misses.size(), 2u);
  EXPECT_EQ(misses[0], "sg13g2_ebufn_2 TE_B to Z three_state_enable, Z rising (A=1), 2.5074 ns, 1 fF: OpenSTA "
                       "-32.000 ps, ngspice -188.500 ps, offset +156.500 ps against a bound of 9.425 ps (16.605 of it)");
  EXPECT_EQ(misses[1], "sg13g2_einvn_2 TE_B to Z three_state_enable, Z falling (A=0), 0.0966 ns, 10 fF: OpenSTA "
                       "17.800 ps, ngspice 20.000 ps, offset -2.200 ps against a bound of 2.000 ps (1.100 of it)");
  EXPECT_TRUE(offset_misses({table_of("sg13g2_ebufn_2", true, {row_of(0.0966e-9, 1e-15, 2e-12, 52e-12)})}).empty());
}

// REPORT
TEST(OffsetReport, VerdictColumnsSummaryAndMisses) {
  const std::vector<OffsetTable> tables{
      table_of("sg13g2_ebufn_2", true,
               {row_of(0.0966e-9, 1e-15, 2e-12, 52e-12), row_of(2.5074e-9, 1e-15, 156.5e-12, -188.5e-12)}),
      table_of("sg13g2_einvn_2", false, {row_of(2.5074e-9, 50e-15, -1.5e-12, 9.5e-12)})};
  const std::string text = offset_report(tables, "ours.lib", {"sg13g2_ebufn_2", "sg13g2_einvn_2"}, 3);

  EXPECT_NE(text.find("input slews of 0.0966 and 2.5074 ns"), std::string::npos) << text;
  EXPECT_NE(text.find("indexed by the total load"), std::string::npos) << text;
  EXPECT_EQ(text.find("No bound is applied"), std::string::npos) << text;
  EXPECT_NE(text.find("| 0.0966 | 1.000 | 4.000 | 54.000 | 52.000 | +2.000 | 2.600 | 0.769 | pass |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| 2.5074 | 1.000 | 4.000 | -32.000 | -188.500 | +156.500 | 9.425 | 16.605 | miss |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| 2.5074 | 50.000 | 4.000 | 8.000 | 9.500 | -1.500 | 2.000 | 0.750 | pass |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| sg13g2_ebufn_2 | miss | 2 | 1 | 16.605 | TE_B to Z three_state_enable, Z rising (A=1), "
                      "2.5074 ns, 1 fF | +156.500 | TE_B to Z three_state_enable, Z rising (A=1), 2.5074 ns, 1 fF |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| sg13g2_einvn_2 | pass | 1 | 0 | 0.750 | TE_B to Z three_state_enable, Z falling (A=0), "
                      "2.5074 ns, 50 fF | -1.500 | TE_B to Z three_state_enable, Z falling (A=0), 2.5074 ns, 50 fF |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("\n- sg13g2_ebufn_2 TE_B to Z three_state_enable, Z rising (A=1), 2.5074 ns, 1 fF: OpenSTA"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("ngspice ran 3 transients"), std::string::npos) << text;

  // The bound is stated once.
  const std::string rule = "5% of the magnitude of the ngspice delay or 2 ps, whichever is larger";
  ASSERT_NE(text.find(rule), std::string::npos) << text;
  EXPECT_EQ(text.find(rule, text.find(rule) + 1), std::string::npos);

  const std::string inside = offset_report({tables[1]}, "ours.lib", {"sg13g2_einvn_2"}, 0);
  EXPECT_NE(inside.find("## Misses\n\nEvery row is within its bound.\n"), std::string::npos) << inside;
}

// END TO END
namespace {

// The capture with the Delay line of each compared edge replaced, in ns
std::string with_delays(const std::string& capture, const std::function<double(const DcalcEdge&)>& delay) {
  std::vector<std::string> lines;
  std::istringstream in(capture);
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  for (const auto& edge : parse_dcalc(capture, "capture")) {
    if (edge.arc_type == "tristate disable") continue;
    std::size_t at = edge.line;
    while (lines.at(at).rfind("Delay = ", 0) != 0) ++at;
    std::ostringstream value;
    value << std::fixed << std::setprecision(6) << delay(edge);
    lines[at] = "Delay = " + value.str();
  }
  std::string text;
  for (const auto& line : lines) text += line + "\n";
  return text;
}

const OffsetRow& row_for(const std::vector<OffsetTable>& tables, const DcalcEdge& edge) {
  const bool enable = edge.arc_type == "tristate enable";
  const bool rises = edge.to_edge == "^" || edge.to_edge == "Z1";
  for (const auto& table : tables) {
    if (table.related != edge.from || (table.timing_type == "three_state_enable") != enable ||
        table.output_rises != rises)
      continue;
    for (const auto& row : table.rows)
      if (std::fabs(row.slew * 1e9 - edge.set_slew) < 1e-9 && std::fabs(row.load * 1e12 - edge.load) < 1e-9) return row;
  }
  throw std::runtime_error("no row for " + edge.from + " " + edge.to_edge);
}

}  // namespace

// OpenSTA and ngspice on offset_ebufn_2.lib at both slews
TEST(TristateOffset, OpenStaLooksUpAtLoadPlusPinCapacitance) {
  const auto folder = run_folder("end_to_end");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  const std::string library = cases + "offset_ebufn_2.lib";
  const auto tables = measure_offsets(bench, library, {"sg13g2_ebufn_2"}, runs_in(folder));
  ASSERT_EQ(tables.size(), 4u);
  const auto& stimulus = offset_stimulus();
  ASSERT_EQ(stimulus.slews.size(), 2u);

  int checked = 0;
  for (const auto& table : tables) {
    const bool enable = table.timing_type == "three_state_enable";
    const Line& line = line_of(enable, table.output_rises);
    const double pin = table.output_rises ? kRiseCapacitance : kFallCapacitance;
    EXPECT_EQ(table.related, enable ? "TE_B" : "A");
    if (enable) EXPECT_EQ(table.side.at("A"), table.output_rises);
    else EXPECT_FALSE(table.side.at("TE_B"));

    ASSERT_EQ(table.rows.size(), 6u);
    for (std::size_t k = 0; k < table.rows.size(); ++k) {
      const auto& row = table.rows[k];
      const double slew_ns = stimulus.slews[k / 3] * 1e9, load_pf = stimulus.loads[k % 3] * 1e12;
      EXPECT_DOUBLE_EQ(row.slew, stimulus.slews[k / 3]);
      EXPECT_DOUBLE_EQ(row.load, stimulus.loads[k % 3]);
      EXPECT_NEAR(row.sta_delay, line.at(slew_ns, load_pf + pin) * 1e-9, 0.1e-12)
          << table.related << (table.output_rises ? " rise" : " fall") << " at " << slew_ns << " ns and " << load_pf
          << " pF";
      EXPECT_NEAR(row.pin_capacitance, pin * 1e-12, 1e-18);
      if (k < 3) {
        EXPECT_GT(row.spice_delay, 10e-12);
      }
      EXPECT_LT(std::fabs(row.spice_delay), 1e-9);
      EXPECT_NEAR(row.offset, row.sta_delay - row.spice_delay, 1e-18);
      EXPECT_EQ(row.verdict.passed, judge_offset(row.sta_delay, row.spice_delay).passed);
      ++checked;
    }
  }
  EXPECT_EQ(checked, 24);
  EXPECT_EQ(bench.transients(), 24);

  // The command itself, from the result cache. The fixture's tables are not
  // ngspice's, so its verdict is whatever the rows give.
  const std::string report = (folder / "report.md").string();
  const int expected = offset_misses(tables).empty() ? 0 : 1;
  EXPECT_EQ(tristate_offset(bench, library, {"sg13g2_ebufn_2"}, report, runs_in(folder)), expected);
  EXPECT_EQ(bench.transients(), 24);
  std::string text = read(report);
  EXPECT_NE(text.find("Generated by `probearc offset`"), std::string::npos);
  EXPECT_NE(text.find("unseen-point bound"), std::string::npos);
  EXPECT_NE(text.find("## Verdict"), std::string::npos);
  EXPECT_NE(text.find("| sg13g2_ebufn_2 | " + std::string(expected == 0 ? "pass" : "miss") + " | 24 | "),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("## sg13g2_ebufn_2 TE_B to Z, three_state_enable, Z rising (A=1)"), std::string::npos);
  EXPECT_NE(text.find("| 0.0966 | 1.000 | 4.000 | 98.864 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| 2.5074 | 1.000 | 4.000 | -185.740 |"), std::string::npos) << text;

  // OpenSTA giving ngspice's delays passes, with the first pin capacitance
  // 0.001 fF off, and the negative enable rise just past its bound misses.
  const std::string capture = read(cases + "offset_ebufn_2_dcalc.txt");
  const auto spice_ns = [&](const DcalcEdge& edge) { return row_for(tables, edge).spice_delay * 1e9; };
  OffsetSetup agreed = runs_in(folder);
  agreed.sta = fake_sta(folder, replace(with_delays(capture, spice_ns), "total_output_net_capacitance = 0.005000",
                                        "total_output_net_capacitance = 0.005001"));
  EXPECT_EQ(tristate_offset(bench, library, {"sg13g2_ebufn_2"}, report, agreed), 0);
  text = read(report);
  EXPECT_NE(text.find("| sg13g2_ebufn_2 | pass | 24 | 0 | "), std::string::npos) << text;
  EXPECT_NE(text.find("Every row is within its bound."), std::string::npos) << text;

  const auto edges = parse_dcalc(capture, "capture");
  const auto slow_enable = std::find_if(edges.begin(), edges.end(), [](const DcalcEdge& edge) {
    return edge.to_edge == "Z1" && std::fabs(edge.set_slew - 2.5074) < 1e-9 && std::fabs(edge.load - 0.001) < 1e-9;
  });
  ASSERT_NE(slow_enable, edges.end());
  const double spice = row_for(tables, *slow_enable).spice_delay;
  ASSERT_LT(spice, 0);
  const double bound = std::max(0.05 * std::fabs(spice), 2e-12);
  for (double share : {0.98, 1.02}) {
    OffsetSetup moved = runs_in(folder);
    moved.sta = fake_sta(folder, with_delays(capture, [&](const DcalcEdge& edge) {
                           return edge.line == slow_enable->line ? (spice + share * bound) * 1e9 : spice_ns(edge);
                         }));
    EXPECT_EQ(tristate_offset(bench, library, {"sg13g2_ebufn_2"}, report, moved), share < 1 ? 0 : 1);
    text = read(report);
    const std::string miss = "\n- sg13g2_ebufn_2 TE_B to Z three_state_enable, Z rising (A=1), 2.5074 ns, 1 fF: ";
    EXPECT_EQ(text.find(miss) != std::string::npos, share > 1) << text;
  }
  EXPECT_EQ(bench.transients(), 24);
  fs::remove_all(folder);
}

// FAILED RUNS
// Each fails before any ngspice run, and the report says that the run failed.
TEST(TristateOffset, FailedOpenStaRunFailsTheCommand) {
  const auto folder = run_folder("failed");
  ReplayBench bench(corner_named("tt"), setup_in(folder));
  const std::string library = cases + "offset_ebufn_2.lib";
  const std::string report = (folder / "report.md").string();
  const std::string capture = read(cases + "offset_ebufn_2_dcalc.txt");
  auto fails = [&](const OffsetSetup& setup, const std::string& reason) {
    try {
      tristate_offset(bench, library, {"sg13g2_ebufn_2"}, report, setup);
      ADD_FAILURE() << "ran, but must fail with '" << reason << "'";
    } catch (const Error& error) {
      EXPECT_NE(std::string(error.what()).find(reason), std::string::npos) << error.what();
      EXPECT_NE(read(report).find("The run failed"), std::string::npos);
    }
  };
  auto faked = [&](const std::string& text) {
    OffsetSetup setup = runs_in(folder);
    setup.sta = fake_sta(folder, text);
    return setup;
  };

  OffsetSetup missing_tool = runs_in(folder);
  missing_tool.sta = (folder / "nosta").string();
  fails(missing_tool, "was not found");

  OffsetSetup missing_script = runs_in(folder);
  missing_script.tcl = (folder / "none.tcl").string();
  fails(missing_script, "OpenSTA exited with");

  // A missing arc, a missing slew, and an input slew other than the one set at each slew
  fails(faked(replace(capture, "TE_B v -> Z Z0", "TE_B v -> Z Z1")),
        "tristate enable arc TE_B v -> Z falling at 0.0966 ns and 0.001 pF");
  fails(faked(capture.substr(0, capture.find("probearc slew = 2.5074")) + "probearc done\n"),
        "combinational arc A ^ -> Z rising at 2.5074 ns and 0.001 pF");
  fails(faked(replace(capture, "input_net_transition = 0.096600", "input_net_transition = 0.096700")),
        "input slew of 0.0967 ns, not 0.0966 ns");
  fails(faked(replace(capture, "input_net_transition = 2.507400", "input_net_transition = 2.507500")),
        "input slew of 2.5075 ns, not 2.5074 ns");

  // A garbled line and output cut short in an arc
  fails(faked(replace(capture, "Delay = 0.098864\n", "Delay = 0.09s864\n")), "garbled value");
  fails(faked(capture.substr(0, capture.find("Delay = -0.185740"))), "stops before `probearc done`");

  // A pin capacitance 0.002 fF off, the least that OpenSTA prints past the
  // allowance, on the first rising and the first falling edge
  fails(faked(replace(capture, "total_output_net_capacitance = 0.005000", "total_output_net_capacitance = 0.005002")),
        "sg13g2_ebufn_2 A to Z combinational, Z rising (TE_B=0), 0.0966 ns, 1 fF: OpenSTA added 4.002 fF to the "
        "external load, but our Liberty's rise_capacitance of the output is 4 fF");
  fails(faked(replace(capture, "total_output_net_capacitance = 0.008000", "total_output_net_capacitance = 0.007998")),
        "sg13g2_ebufn_2 A to Z combinational, Z falling (TE_B=0), 0.0966 ns, 1 fF: OpenSTA added 6.998 fF to the "
        "external load, but our Liberty's fall_capacitance of the output is 7 fF");

  EXPECT_THROW(measure_offsets(bench, library, {"sg13g2_nocell_1"}, runs_in(folder)), Error);
  EXPECT_THROW(measure_offsets(bench, library, {}, runs_in(folder)), Error);
  EXPECT_EQ(bench.transients(), 0);
  fs::remove_all(folder);
}
