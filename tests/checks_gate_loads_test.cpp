#include <filesystem>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

#include "checks/gate_loads.hpp"
#include "common/error.hpp"

using namespace probearc::checks;
using probearc::Error;
namespace fs = std::filesystem;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;

template <typename Call>
void expect_error(Call call, const std::string& needle) {
  try {
    call();
    FAIL() << "no error, expected one holding '" << needle << "'";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(needle), std::string::npos) << error.what();
  }
}

struct TempFolder {
  fs::path path;
  TempFolder() {
    std::string pattern = (fs::temp_directory_path() / "gate_loads_XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("mkdtemp failed");
    path = pattern;
  }
  ~TempFolder() { fs::remove_all(path); }
};

std::string read_back(const fs::path& path) {
  std::ifstream in(path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

EdgeVerdict edge(const std::string& name, double sta, double spice) {
  return {name, "in ^ to out v", 3, judge_design_path(sta, spice)};
}

GateLoadRun run(const std::string& design, double slew, double rise_sta, double fall_sta) {
  return {design, slew, {edge("rise", rise_sta, 1.0), edge("fall", fall_sta, 1.0)}};
}

// One chain timed alike by OpenSTA, with its own ngspice figure per edge
GateLoadRun chain(const std::string& design, double sta, double rise_spice, double fall_spice) {
  return {design,
          0.05e-9,
          {{"rise", "in ^ to out v", 3, judge_design_path(sta, rise_spice, kUnseenLoadBound)},
           {"fall", "in ^ to out v", 3, judge_design_path(sta, fall_spice, kUnseenLoadBound)}},
          kUnseenLoadBound};
}

std::string written(const TempFolder& folder, const std::string& name, const std::string& text) {
  std::ofstream(folder.path / name) << text;
  return (folder.path / name).string();
}

}  // namespace

TEST(GateLoads, AbsentCellsAreNamedOnceAndSorted) {
  const std::string text =
      "module top (a, y);\n  input a;\n  output y;\n  wire n;\n"
      "  sg13g2_inv_1 u1 (.A(a), .Y(n));\n  sg13g2_einvn_8 u2 (.A(n), .TE_B(1'b0), .Z(y));\n"
      "  sg13g2_einvn_8 u3 (.A(n), .TE_B(1'b0), .Z());\n  sg13g2_buf_1 u4 (.A(n), .X());\nendmodule\n";
  const auto netlist = parse_mapped_netlist(text, "top.v");
  std::map<std::string, CellLogic> cells;
  cells["sg13g2_inv_1"] = CellLogic{"sg13g2_inv_1", {"A"}, {}};
  EXPECT_EQ(absent_cells(netlist, cells), (std::vector<std::string>{"sg13g2_buf_1", "sg13g2_einvn_8"}));
  cells["sg13g2_einvn_8"] = CellLogic{"sg13g2_einvn_8", {"A", "TE_B"}, {}};
  cells["sg13g2_buf_1"] = CellLogic{"sg13g2_buf_1", {"A"}, {}};
  EXPECT_TRUE(absent_cells(netlist, cells).empty());
}

TEST(GateLoads, ReportJudgesEachPathAtTheBoundAndNamesTheLargestError) {
  // Just inside and just past 10% on either side; the largest error is found
  // whichever run holds it
  const auto first = run("short", 0.05e-9, 1.0999, 0.9001);
  const auto second = run("chain", 0.5e-9, 1.1001, 0.8999);
  for (const auto& runs : {std::vector<GateLoadRun>{first, second}, std::vector<GateLoadRun>{second, first}}) {
    const std::string text = gate_loads_report(runs, {{"other", {"sg13g2_mux4_1"}}}, "lib.lib", "tt");
    EXPECT_NE(text.find("| short | 0.05 | rise | 3 | 1.0999 | 1.0000 | +9.99% | 10% | pass |"), std::string::npos) << text;
    EXPECT_NE(text.find("| short | 0.05 | fall | 3 | 0.9001 | 1.0000 | -9.99% | 10% | pass |"), std::string::npos) << text;
    EXPECT_NE(text.find("| chain | 0.5 | rise | 3 | 1.1001 | 1.0000 | +10.01% | 10% | miss |"), std::string::npos) << text;
    EXPECT_NE(text.find("| chain | 0.5 | fall | 3 | 0.8999 | 1.0000 | -10.01% | 10% | miss |"), std::string::npos) << text;
    EXPECT_NE(text.find("2 of 4 paths miss the bound, so the check fails. The largest error is +10.01%, chain at 0.5 ns, rise."),
              std::string::npos)
        << text;
    EXPECT_NE(text.find("- other: sg13g2_mux4_1"), std::string::npos);
  }
  // A larger error below zero is the largest
  const auto third = run("deep", 0.05e-9, 1.0, 0.85);
  EXPECT_NE(gate_loads_report({first, third}, {}, "lib.lib", "tt").find("The largest error is -15.00%, deep at 0.05 ns, fall."),
            std::string::npos);
  EXPECT_NE(gate_loads_report({first}, {}, "lib.lib", "tt").find("All 2 paths pass."), std::string::npos);
}

TEST(GateLoads, ReportRefusesAMissingOrRepeatedEdgeAndAnEmptyList) {
  expect_error([] { gate_loads_report({}, {{"other", {"sg13g2_mux4_1"}}}, "lib.lib", "tt"); }, "no design of the gate-load paths ran");
  auto one_edge = run("short", 0.05e-9, 1.0, 1.0);
  one_edge.verdicts.pop_back();
  expect_error([&] { gate_loads_report({one_edge}, {}, "lib.lib", "tt"); }, "short at 0.05 ns needs one rise and one fall path");
  auto twice = run("short", 0.05e-9, 1.0, 1.0);
  twice.verdicts.back().edge = "rise";
  expect_error([&] { gate_loads_report({twice}, {}, "lib.lib", "tt"); }, "needs one rise and one fall path");
}

TEST(GateLoads, ADesignThatCannotBeReadOrRunFailsWithAReport) {
  TempFolder folder;
  DesignPathSetup setup;
  setup.folder = (folder.path / "run").string();
  const std::string library = source + "/tests/cases/design_path/inv_nand2.lib";
  const std::string report = (folder.path / "gate_loads.md").string();

  // A design that is missing, or garbled
  expect_error([&] { gate_loads(setup, library, {(folder.path / "none.v").string()}, {0.05e-9}, report); }, "none.v is missing");
  EXPECT_NE(read_back(report).find("The check could not run, so it fails"), std::string::npos);
  std::ofstream(folder.path / "garbled.v") << "module garbled (a);\n  input a;\n  sg13g2_inv_1 u1 (a);\nendmodule\n";
  expect_error([&] { gate_loads(setup, library, {(folder.path / "garbled.v").string()}, {0.05e-9}, report); }, "garbled.v");

  // Every design left out is no pass, and neither is an empty list of transitions
  const std::string einvn = source + "/sta/gate_loads/inv_two_einvn8.v";
  expect_error([&] { gate_loads(setup, library, {einvn}, {0.05e-9}, report); }, "no design of the gate-load paths ran");
  EXPECT_NE(read_back(report).find("could not run"), std::string::npos);
  expect_error([&] { gate_loads(setup, library, {einvn}, {}, report); }, "at least one input transition");
  expect_error([&] { gate_loads(setup, library, {einvn, einvn}, {0.05e-9}, report); }, "two designs are named inv_two_einvn8");
}

// UNSEEN LOADS
TEST(GateLoads, PairsAreReadWithCommentsAndRefusedWhenGarbled) {
  TempFolder folder;
  const auto pairs = read_unseen_load_pairs(written(folder, "pairs.txt", "# open, loaded\nopen loaded   # a pair\n\nwide wide_loaded\n"));
  ASSERT_EQ(pairs.size(), 2u);
  EXPECT_EQ(pairs[1].design, "wide");
  EXPECT_EQ(pairs[1].partner, "wide_loaded");
  expect_error([&] { read_unseen_load_pairs((folder.path / "none.txt").string()); }, "cannot read");
  expect_error([&] { read_unseen_load_pairs(written(folder, "one.txt", "open\n")); }, "expected a design and its partner");
  expect_error([&] { read_unseen_load_pairs(written(folder, "three.txt", "open loaded more\n")); }, "expected a design");
  expect_error([&] { read_unseen_load_pairs(written(folder, "twice.txt", "open loaded\nopen other\n")); }, "open is named twice");
}

TEST(GateLoads, OpenStaMustLieWithinTheBoundOfTheSpan) {
  // Spans of 1.0 to 1.2 ns: just inside and just past 10% below the loaded
  // end, and above the open end, with the open figure the larger and the smaller
  const std::vector<UnseenLoadPair> pairs{{"open", "loaded"}};
  auto judged = [&](double sta, double open_spice, double loaded_spice) {
    const auto verdicts = judge_unseen_loads({chain("open", sta, open_spice, open_spice), chain("loaded", sta, loaded_spice, loaded_spice)}, pairs);
    EXPECT_EQ(verdicts.size(), 2u);
    return verdicts.front();
  };
  EXPECT_TRUE(judged(0.9001, 1.2, 1.0).pass);
  EXPECT_FALSE(judged(0.8999, 1.2, 1.0).pass);
  EXPECT_NEAR(judged(0.8999, 1.2, 1.0).outside, -0.1001, 1e-9);
  EXPECT_TRUE(judged(0.9001, 1.0, 1.2).pass);
  EXPECT_FALSE(judged(0.8999, 1.0, 1.2).pass);
  EXPECT_TRUE(judged(1.3199, 1.2, 1.0).pass);
  EXPECT_FALSE(judged(1.3201, 1.0, 1.2).pass);
  EXPECT_DOUBLE_EQ(judged(1.1, 1.2, 1.0).outside, 0.0);
  EXPECT_NEAR(judged(1.1, 1.2, 1.0).spread, 0.2 / 1.2, 1e-12);
  EXPECT_NEAR(judged(1.1, 1.0, 1.2).spread, -0.2, 1e-12);
}

TEST(GateLoads, APairThatOpenStaTimesApartIsRefused) {
  const std::vector<UnseenLoadPair> pairs{{"open", "loaded"}};
  expect_error([&] { judge_unseen_loads({chain("open", 1.0, 1.1, 1.1), chain("loaded", 1.0002, 1.0, 1.0)}, pairs); }, "apart");
  // A pair whose partner did not run is not judged
  EXPECT_TRUE(judge_unseen_loads({chain("open", 1.0, 1.1, 1.1)}, pairs).empty());
}

TEST(GateLoads, ReportShowsTheWiderBoundAndThePairs) {
  const std::vector<UnseenLoadPair> pairs{{"open", "loaded"}};
  const std::vector<GateLoadRun> runs{chain("open", 0.85, 1.0, 1.0), chain("loaded", 0.85, 0.9, 0.9)};
  const std::string text = gate_loads_report(runs, {}, "lib.lib", "tt", judge_unseen_loads(runs, pairs));
  EXPECT_NE(text.find("| open | 0.05 | rise | 3 | 0.8500 | 1.0000 | -15.00% | 20% | pass |"), std::string::npos) << text;
  EXPECT_NE(text.find("| open | loaded | 0.05 | rise | 0.8500 | 1.0000 | 0.9000 | +10.00% | -5.56% | pass |"), std::string::npos)
      << text;
  EXPECT_NE(text.find("The widest span is +10.00%, and every pair lies within the bound of its span."), std::string::npos) << text;
}

TEST(GateLoads, APairNamingAnAbsentDesignFails) {
  TempFolder folder;
  DesignPathSetup setup;
  setup.folder = (folder.path / "run").string();
  const std::string library = source + "/tests/cases/design_path/inv_nand2.lib";
  const std::string design = source + "/sta/gate_loads/nand2_eight_inv.v";
  expect_error([&] { gate_loads(setup, library, {design}, {0.05e-9}, (folder.path / "r.md").string(), {{"nand2_eight_inv", "other"}}); },
               "names other, which is not among the designs");
}
