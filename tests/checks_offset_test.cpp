#include <cmath>
#include <filesystem>
#include <fstream>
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
// and 7 fF to a falling one. The enable rise is negative at the slow slew.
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
TEST(DcalcParser, ReadsEveryArcEdgeOfTheCapturedOutput) {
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
TEST(DcalcParser, CapturedLookupsMatchTheHandValuesAtBothSlews) {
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

TEST(DcalcParser, GarbledOrMissingLinesFail) {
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
TEST(DcalcSlews, EachSlewMustBeTheOneSet) {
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
  ASSERT_TRUE(slow.relative.has_value());
  EXPECT_NEAR(*slow.relative, 0.10, 1e-12);
  EXPECT_DOUBLE_EQ(slow.slew, 0.0966e-9);

  const auto fast = offset_row(0.0966e-9, 1e-15, 5e-15, 90e-12, 100e-12);
  EXPECT_NEAR(fast.offset, -10e-12, 1e-18);
  EXPECT_NEAR(*fast.relative, -0.10, 1e-12);

  const auto mixed = offset_row(2.5074e-9, 50e-15, 57e-15, 200e-12, 250e-12);
  EXPECT_NEAR(mixed.pin_capacitance, 7e-15, 1e-21);
  EXPECT_NEAR(mixed.offset, -50e-12, 1e-18);
  EXPECT_NEAR(*mixed.relative, -0.20, 1e-12);
}

// Negative delays are kept, and the ratio needs an ngspice delay of 10 ps.
TEST(OffsetRow, RelativeOnlyFromTenPicoseconds) {
  const auto negative = offset_row(2.5074e-9, 1e-15, 5.5e-15, -32e-12, -188.5e-12);
  EXPECT_NEAR(negative.offset, 156.5e-12, 1e-18);
  EXPECT_FALSE(negative.relative.has_value());

  EXPECT_FALSE(offset_row(2.5074e-9, 1e-15, 5e-15, 20e-12, 9.999e-12).relative.has_value());
  EXPECT_FALSE(offset_row(2.5074e-9, 1e-15, 5e-15, 20e-12, 0).relative.has_value());
  const auto floor = offset_row(2.5074e-9, 1e-15, 5e-15, 20e-12, kRelativeFloor);
  ASSERT_TRUE(floor.relative.has_value());
  EXPECT_NEAR(*floor.relative, 1.0, 1e-12);
  EXPECT_NEAR(*offset_row(2.5074e-9, 1e-15, 5e-15, -20e-12, 40e-12).relative, -1.5, 1e-12);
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

// SUMMARY
TEST(OffsetSummary, LargestByMagnitudeInBothOrders) {
  // Offsets of +20 and -30 ps, and ratios of +50% and -40%
  const OffsetRow plus = row_of(0.0966e-9, 1e-15, 20e-12, 40e-12);
  const OffsetRow minus = row_of(2.5074e-9, 10e-15, -30e-12, 75e-12);
  for (bool swapped : {false, true}) {
    const std::vector<OffsetTable> tables{table_of("sg13g2_ebufn_2", true, swapped ? std::vector{minus, plus}
                                                                                  : std::vector{plus, minus})};
    const auto summaries = summarise_offsets(tables, {"sg13g2_ebufn_2"});
    ASSERT_EQ(summaries.size(), 1u);
    EXPECT_EQ(summaries[0].largest.row, swapped ? 0u : 1u);
    ASSERT_TRUE(summaries[0].largest_relative.has_value());
    EXPECT_EQ(summaries[0].largest_relative->row, swapped ? 1u : 0u);
  }

  // Across tables, in both orders, with the largest offset in a row that has no ratio
  const OffsetRow negative = row_of(2.5074e-9, 1e-15, 156e-12, -188e-12);
  for (bool swapped : {false, true}) {
    const auto first = table_of("sg13g2_ebufn_2", true, {plus});
    const auto second = table_of("sg13g2_ebufn_2", false, {negative, minus});
    const std::vector<OffsetTable> tables = swapped ? std::vector{second, first} : std::vector{first, second};
    const auto summary = summarise_offsets(tables, {"sg13g2_ebufn_2"}).at(0);
    const std::size_t first_at = swapped ? 1 : 0, second_at = swapped ? 0 : 1;
    EXPECT_EQ(summary.largest.table, second_at);
    EXPECT_EQ(summary.largest.row, 0u);
    EXPECT_EQ(summary.largest_relative->table, first_at);
  }

  // Equal magnitudes keep the first
  OffsetRow equal = plus;
  equal.offset = -plus.offset;
  EXPECT_EQ(summarise_offsets({table_of("sg13g2_ebufn_2", true, {plus, equal})}, {"sg13g2_ebufn_2"})[0].largest.row, 0u);
  EXPECT_EQ(summarise_offsets({table_of("sg13g2_ebufn_2", true, {equal, plus})}, {"sg13g2_ebufn_2"})[0].largest.row, 0u);
}

TEST(OffsetSummary, CellsApartAndNoRatioOrRowAtAll) {
  const OffsetRow small = row_of(0.0966e-9, 1e-15, 5e-12, 50e-12);
  const OffsetRow negative = row_of(2.5074e-9, 1e-15, 156e-12, -188e-12);
  const std::vector<OffsetTable> tables{table_of("sg13g2_ebufn_2", true, {small}),
                                        table_of("sg13g2_einvn_2", true, {negative})};
  const auto summaries = summarise_offsets(tables, {"sg13g2_einvn_2", "sg13g2_ebufn_2"});
  ASSERT_EQ(summaries.size(), 2u);
  EXPECT_EQ(summaries[0].cell, "sg13g2_einvn_2");
  EXPECT_EQ(summaries[0].largest.table, 1u);
  EXPECT_FALSE(summaries[0].largest_relative.has_value());
  EXPECT_EQ(summaries[1].largest.table, 0u);
  EXPECT_EQ(summaries[1].largest_relative->table, 0u);

  EXPECT_THROW(summarise_offsets(tables, {"sg13g2_ebufn_4"}), Error);
  EXPECT_THROW(summarise_offsets({table_of("sg13g2_ebufn_2", true, {})}, {"sg13g2_ebufn_2"}), Error);
}

// REPORT
TEST(OffsetReport, SlewColumnSummaryAndNotApplicable) {
  const std::vector<OffsetTable> tables{
      table_of("sg13g2_ebufn_2", true,
               {row_of(0.0966e-9, 1e-15, 3e-12, 52e-12), row_of(2.5074e-9, 1e-15, 156.5e-12, -188.5e-12)}),
      table_of("sg13g2_einvn_2", false, {row_of(2.5074e-9, 50e-15, -2e-12, 9.5e-12)})};
  const std::string text = offset_report(tables, "ours.lib", {"sg13g2_ebufn_2", "sg13g2_einvn_2"}, 3);

  EXPECT_NE(text.find("input slews of 0.0966 and 2.5074 ns"), std::string::npos) << text;
  EXPECT_NE(text.find("| 0.0966 | 1.000 | 4.000 | 55.000 | 52.000 | +3.000 | +5.77 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| 2.5074 | 1.000 | 4.000 | -32.000 | -188.500 | +156.500 | n/a |"), std::string::npos) << text;
  EXPECT_NE(text.find("| 2.5074 | 50.000 | 4.000 | 7.500 | 9.500 | -2.000 | n/a |"), std::string::npos) << text;
  EXPECT_NE(text.find("| sg13g2_ebufn_2 | +156.500 | TE_B to Z three_state_enable, Z rising (A=1), 2.5074 ns, 1 fF | "
                      "+5.77 | TE_B to Z three_state_enable, Z rising (A=1), 0.0966 ns, 1 fF |"),
            std::string::npos)
      << text;
  EXPECT_NE(text.find("| sg13g2_einvn_2 | -2.000 | TE_B to Z three_state_enable, Z falling (A=0), 2.5074 ns, 50 fF | "
                      "n/a | n/a |"),
            std::string::npos)
      << text;

  // The rule is stated once.
  const std::string rule = "only where the ngspice delay is at least 10 ps";
  ASSERT_NE(text.find(rule), std::string::npos);
  EXPECT_EQ(text.find(rule, text.find(rule) + 1), std::string::npos);
}

// END TO END
// OpenSTA and ngspice on offset_ebufn_2.lib at both slews
TEST(TristateOffset, OpenStaLooksUpAtLoadPlusPinCapacitance) {
  const auto folder = run_folder("end_to_end");
  ReplayBench bench(characterise::corner_by_name("tt"), setup_in(folder));
  const auto tables = measure_offsets(bench, cases + "offset_ebufn_2.lib", {"sg13g2_ebufn_2"}, runs_in(folder));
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
      EXPECT_EQ(row.relative.has_value(), row.spice_delay >= kRelativeFloor);
      EXPECT_NEAR(row.offset, row.sta_delay - row.spice_delay, 1e-18);
      ++checked;
    }
  }
  EXPECT_EQ(checked, 24);
  EXPECT_EQ(bench.transients(), 24);

  // The command itself, from the result cache
  const std::string report = (folder / "report.md").string();
  EXPECT_EQ(tristate_offset(bench, cases + "offset_ebufn_2.lib", {"sg13g2_ebufn_2"}, report, runs_in(folder)), 0);
  EXPECT_EQ(bench.transients(), 24);
  const std::string text = read(report);
  EXPECT_NE(text.find("Generated by `probearc offset`"), std::string::npos);
  EXPECT_NE(text.find("signoff command"), std::string::npos);
  EXPECT_NE(text.find("## Largest offsets"), std::string::npos);
  EXPECT_NE(text.find("| sg13g2_ebufn_2 | "), std::string::npos);
  EXPECT_NE(text.find("## sg13g2_ebufn_2 TE_B to Z, three_state_enable, Z rising (A=1)"), std::string::npos);
  EXPECT_NE(text.find("| 0.0966 | 1.000 | 4.000 | 98.864 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| 2.5074 | 1.000 | 4.000 | -185.740 |"), std::string::npos) << text;
  fs::remove_all(folder);
}

// FAILED RUNS
// Each fails before any ngspice run, and the report says that the run failed.
TEST(TristateOffset, FailedOpenStaRunFailsTheCommand) {
  const auto folder = run_folder("failed");
  ReplayBench bench(characterise::corner_by_name("tt"), setup_in(folder));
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

  OffsetSetup missing_tool = runs_in(folder);
  missing_tool.sta = (folder / "nosta").string();
  fails(missing_tool, "was not found");

  OffsetSetup missing_script = runs_in(folder);
  missing_script.tcl = (folder / "none.tcl").string();
  fails(missing_script, "OpenSTA exited with");

  // A missing arc, a missing slew, and an input slew other than the one set at each slew
  OffsetSetup no_enable_fall = runs_in(folder);
  no_enable_fall.sta = fake_sta(folder, replace(capture, "TE_B v -> Z Z0", "TE_B v -> Z Z1"));
  fails(no_enable_fall, "tristate enable arc TE_B v -> Z falling at 0.0966 ns and 0.001 pF");

  OffsetSetup fast_only = runs_in(folder);
  fast_only.sta = fake_sta(folder, capture.substr(0, capture.find("probearc slew = 2.5074")) + "probearc done\n");
  fails(fast_only, "combinational arc A ^ -> Z rising at 2.5074 ns and 0.001 pF");

  OffsetSetup other_fast_slew = runs_in(folder);
  other_fast_slew.sta =
      fake_sta(folder, replace(capture, "input_net_transition = 0.096600", "input_net_transition = 0.096700"));
  fails(other_fast_slew, "input slew of 0.0967 ns, not 0.0966 ns");

  OffsetSetup other_slow_slew = runs_in(folder);
  other_slow_slew.sta =
      fake_sta(folder, replace(capture, "input_net_transition = 2.507400", "input_net_transition = 2.507500"));
  fails(other_slow_slew, "input slew of 2.5075 ns, not 2.5074 ns");

  EXPECT_THROW(measure_offsets(bench, library, {"sg13g2_nocell_1"}, runs_in(folder)), Error);
  EXPECT_THROW(measure_offsets(bench, library, {}, runs_in(folder)), Error);
  EXPECT_EQ(bench.transients(), 0);
  fs::remove_all(folder);
}
