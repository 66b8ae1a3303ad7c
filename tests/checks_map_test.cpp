#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include <gtest/gtest.h>

#include "checks/map.hpp"
#include "common/error.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::checks;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/map/";
const std::string design = source + "/sta/map_design.v";
const std::string release_cells = cases + "release_cells.lib";
const std::string sample_cells = cases + "sample_cells.lib";

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Runs go beside the test binary, inside the build folder.
fs::path run_folder(const std::string& name) {
  fs::path folder = fs::canonical("/proc/self/exe").parent_path() / "runs_map" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

MapSetup setup_in(const fs::path& folder) {
  MapSetup setup;
  setup.map_script = source + "/sta/map.tcl";
  setup.prove_script = source + "/sta/map_prove.tcl";
  setup.run_folder = (folder / "yosys").string();
  return setup;
}

void expect_error(const std::function<void()>& run, const std::string& reason) {
  try {
    run();
    ADD_FAILURE() << "ran, but must fail with '" << reason << "'";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find(reason), std::string::npos) << error.what();
  }
}

// A copy of the stored mapped netlist with one text replaced, which must
// stand in it exactly once, written into folder
std::string variant(const fs::path& folder, const std::string& name, const std::string& from, const std::string& to) {
  std::string text = read(cases + "mapped_release.v");
  const auto at = text.find(from);
  if (at == std::string::npos || text.find(from, at + 1) != std::string::npos)
    throw Error("mapped_release.v does not hold '" + from + "' exactly once");
  text.replace(at, from.size(), to);
  const fs::path path = folder / name;
  std::ofstream(path) << text;
  return path.string();
}

std::vector<std::string> names_of(const std::map<std::string, int>& cells) {
  std::vector<std::string> names;
  for (const auto& [name, count] : cells) names.push_back(name);
  return names;
}

// A small write_json netlist with the given cell types.
std::string netlist_json(const std::vector<std::string>& types) {
  std::string cells;
  for (std::size_t k = 0; k < types.size(); ++k)
    cells += std::string(k ? "," : "") + "\"_" + std::to_string(k) + "_\": {\"type\": \"" + types[k] + "\"}";
  return "{\"creator\": \"Yosys\", \"modules\": {\"map_design\": {\"cells\": {" + cells + "}}}}";
}

const std::string kProof =
    "19. Executing SAT pass (solving SAT problems in the circuit).\n"
    "probearc proof of map_design\n"
    "Solving problem with 1156 variables and 3009 clauses..\n";

}  // namespace

// YOSYS LOGS
TEST(MapLog, KnownWarningsAndTheWarningCountPass) {
  const std::string text =
      "sta/map_design.v:30: Warning: Yosys has only limited support for tri-state logic at the moment.\n"
      "ABC: Warnings: genlib library reader cannot detect the buffer gate.\n"
      "6.3. Executing CHECK pass (checking for obvious problems).\n"
      "Found and reported 0 problems.\n"
      "Warnings: 1 unique messages, 2 total\n";
  EXPECT_TRUE(yosys_problems(text, "map.log").empty());
}

TEST(MapLog, ErrorsAndOtherWarningsAreNamedWithTheirLine) {
  const std::string text =
      "1. Executing Liberty frontend\n"
      "ERROR: Module `\\sg13g2_inv_2' referenced in module `\\map_design' in cell `\\_0_' is not part of the design.\n"
      "ABC: Error: The network is combinational.\n"
      "Warning: Wire map_design.\\bus is used but has no driver.\n";
  const auto problems = yosys_problems(text, "prove.log");
  ASSERT_EQ(problems.size(), 3u);
  EXPECT_EQ(problems[0].rfind("prove.log:2: ERROR: Module", 0), 0u) << problems[0];
  EXPECT_EQ(problems[1].rfind("prove.log:3: ABC: Error", 0), 0u) << problems[1];
  EXPECT_EQ(problems[2].rfind("prove.log:4: Warning: Wire", 0), 0u) << problems[2];
}

// Each differs from a known warning by a word or by what stands before it.
TEST(MapLog, WarningsJustPastTheKnownOnesFail) {
  for (const std::string line : {
           "ABC: Warnings: genlib library reader cannot detect the inverter gate.",
           "map_design.v:30: Warning: Yosys has only limited support for tri-state logic at the moment. Ignored.",
           "xWarning: Yosys has only limited support for tri-state logic at the moment.",
           "Warnings: 1 unique messages, 2 total, 1 new",
       })
    EXPECT_EQ(yosys_problems(line + "\n", "map.log").size(), 1u) << line;
}

TEST(MapLog, ProofVerdictFollowsItsLabel) {
  EXPECT_TRUE(proof_passed(kProof + "SAT proof finished - no model found: SUCCESS!\n", "prove.log"));
  EXPECT_FALSE(proof_passed(kProof + "SAT proof finished - model found: FAIL!\n", "prove.log"));

  expect_error([] { proof_passed("SAT proof finished - no model found: SUCCESS!\n", "prove.log"); },
               "prove.log:1: a proof verdict before the line 'probearc proof of TOP'");
  expect_error([] { proof_passed(kProof, "prove.log"); }, "prove.log: the proof that starts on line 2 has no verdict");
  expect_error([] { proof_passed("", "prove.log"); }, "so the proof never started");
  expect_error(
      [] {
        proof_passed(kProof + "SAT proof finished - no model found: SUCCESS!\nSAT proof finished - model found: FAIL!\n",
                     "prove.log");
      },
      "prove.log:5: a second proof verdict; the first is on line 4");
  expect_error([] { proof_passed(kProof + kProof, "prove.log"); }, "prove.log:5: a second proof label");
}

TEST(MapLog, CounterexampleListsInputsAndTheOutputsThatDiffer) {
  const std::string text =
      "SAT proof finished - model found: FAIL!\n\n"
      "  Signal Name               Dec       Hex           Bin\n"
      "  ----------------- ----------- --------- -------------\n"
      "  \\gate_bus                  --        --             x\n"
      "  \\gate_same                  1         1             1\n"
      "  \\gold_bus                   0         0             0\n"
      "  \\gold_same                  1         1             1\n"
      "  \\in_data                   12         c          1100\n"
      "  \\in_drive_n                 0         0             0\n"
      "  \\trigger                    1         1             1\n"
      "\nERROR: Called with -verify and proof did fail!\n";
  const auto example = counterexample(text);
  ASSERT_EQ(example.inputs.size(), 2u);
  EXPECT_EQ(example.inputs[0], std::make_pair(std::string("data"), std::string("1100")));
  ASSERT_EQ(example.outputs.size(), 1u);
  EXPECT_EQ(example.outputs[0], (std::vector<std::string>{"bus", "0", "x"}));
  EXPECT_TRUE(counterexample("SAT proof finished - model found: FAIL!\n").outputs.empty());
}

// NETLIST CELLS
TEST(MapCells, CountsTheCellsOfTheOneModule) {
  const auto cells = netlist_cells(netlist_json({"sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_inv_1"}), "cells.json");
  EXPECT_EQ(cells, (std::map<std::string, int>{{"sg13g2_inv_1", 2}, {"sg13g2_nand2_1", 1}}));
}

TEST(MapCells, GarbledOrEmptyNetlistsFail) {
  expect_error([] { netlist_cells("{\"modules\": {\"map_design\": {\"cells\": {", "cells.json"); },
               "cells.json: not JSON");
  expect_error([] { netlist_cells("{\"creator\": \"Yosys\"}", "cells.json"); }, "cells.json: no modules object");
  expect_error([] { netlist_cells("{\"modules\": {}}", "cells.json"); }, "cells.json: no module");
  expect_error([] { netlist_cells(netlist_json({}), "cells.json"); }, "module map_design holds no cell");
  expect_error([] { netlist_cells("{\"modules\": {\"map_design\": {\"cells\": {\"_0_\": {}}}}}", "cells.json"); },
               "cell _0_ has no type");
  expect_error(
      [] { netlist_cells("{\"modules\": {\"map_design\": {\"cells\": {}}, \"sg13g2_buf_1\": {\"cells\": {}}}}", "cells.json"); },
      "2 modules (map_design, sg13g2_buf_1)");
}

TEST(MapCells, LibraryCellsAndAreas) {
  const auto cells = library_cells(release_cells);
  ASSERT_EQ(cells.size(), 8u);
  EXPECT_DOUBLE_EQ(cells.at("sg13g2_mux4_1"), 7.0);
  EXPECT_DOUBLE_EQ(cells.at("sg13g2_nand2_1"), 1.5);
  EXPECT_EQ(library_cells(sample_cells).count("sg13g2_mux4_1"), 0u);

  const auto folder = run_folder("library");
  std::ofstream(folder / "empty.lib") << "library (empty) {\n  time_unit : \"1ns\";\n}\n";
  expect_error([&] { library_cells((folder / "empty.lib").string()); }, "the library holds no cell");
  std::ofstream(folder / "garbled.lib") << "library (garbled) {\n  cell (sg13g2_inv_1) {\n    area : 1;\n";
  EXPECT_THROW(library_cells((folder / "garbled.lib").string()), Error);
  std::ofstream(folder / "area.lib") << "library (area) {\n  cell (sg13g2_inv_1) {\n    area : 1.5x;\n  }\n}\n";
  expect_error([&] { library_cells((folder / "area.lib").string()); }, "area.lib:3: area '1.5x' is not a number");
  EXPECT_THROW(library_cells((folder / "none.lib").string()), Error);
  fs::remove_all(folder);
}

// MAPPING
TEST(MapDesign, ReleaseCellsAreEachUsedAndProved) {
  const auto folder = run_folder("release");
  const auto result = map_design(design, release_cells, setup_in(folder));
  EXPECT_TRUE(result.proved);
  EXPECT_TRUE(result.outside.empty());
  EXPECT_TRUE(result.passed());
  EXPECT_EQ(names_of(result.cells), (std::vector<std::string>{"sg13g2_a221oi_1", "sg13g2_ebufn_2", "sg13g2_einvn_8",
                                                              "sg13g2_inv_1", "sg13g2_mux4_1", "sg13g2_nand2_1",
                                                              "sg13g2_nor4_2", "sg13g2_xnor2_1"}));
  EXPECT_EQ(result.cells.at("sg13g2_mux4_1"), 1);
  EXPECT_EQ(result.cells.at("sg13g2_ebufn_2"), 1);
  EXPECT_EQ(result.cells.at("sg13g2_einvn_8"), 1);
  EXPECT_TRUE(fs::is_regular_file(result.mapped));
  fs::remove_all(folder);
}

TEST(MapDesign, SampleCellsBuildTheMuxAndInvertingDriverFromOthers) {
  const auto folder = run_folder("sample");
  const std::string report = (folder / "map_tt.md").string();
  EXPECT_EQ(map_check(design, sample_cells, report, setup_in(folder)), 0);
  const auto result = prove_mapped(design, (folder / "yosys" / "mapped.v").string(), sample_cells, setup_in(folder));
  EXPECT_TRUE(result.passed());
  EXPECT_EQ(result.cells.count("sg13g2_mux4_1"), 0u);
  EXPECT_EQ(result.cells.count("sg13g2_einvn_8"), 0u);
  EXPECT_EQ(result.cells.at("sg13g2_ebufn_2"), 2);

  const std::string text = read(report);
  EXPECT_NE(text.find("Result: passed."), std::string::npos) << text;
  EXPECT_NE(text.find("| sg13g2_ebufn_2 | 2 | 8.000 |"), std::string::npos) << text;
  EXPECT_NE(text.find("Proved: SAT found no input vector"), std::string::npos) << text;
  fs::remove_all(folder);
}

// A flip-flop stays a Yosys cell, because the library has none.
TEST(MapDesign, RegisterIsACellOutsideTheLibrary) {
  const auto folder = run_folder("register");
  const std::string report = (folder / "map_tt.md").string();
  EXPECT_EQ(map_check(cases + "register_design.v", release_cells, report, setup_in(folder)), 1);
  const auto result = map_design(cases + "register_design.v", release_cells, setup_in(folder));
  EXPECT_EQ(result.outside, (std::vector<std::string>{"$_DFF_P_"}));
  EXPECT_FALSE(result.passed());

  const std::string text = read(report);
  EXPECT_NE(text.find("Result: failed."), std::string::npos) << text;
  EXPECT_NE(text.find("| $_DFF_P_ | 1 | not in the library |"), std::string::npos) << text;
  EXPECT_NE(text.find("| total | 1 | n/a |"), std::string::npos) << text;
  fs::remove_all(folder);
}

TEST(MapDesign, KitCellInTheDesignStopsTheMapping) {
  const auto folder = run_folder("kit_cell");
  expect_error([&] { map_design(cases + "kit_cell_design.v", release_cells, setup_in(folder)); },
               "ERROR: Module `\\sg13g2_buf_1' referenced in module `\\kit_cell_design'");
  fs::remove_all(folder);
}

// PROOF OF GIVEN NETLISTS
TEST(MapProof, StoredNetlistIsEquivalent) {
  const auto folder = run_folder("stored");
  const auto result = prove_mapped(design, cases + "mapped_release.v", release_cells, setup_in(folder));
  EXPECT_TRUE(result.proved);
  EXPECT_TRUE(result.passed());
  EXPECT_TRUE(result.problem.empty());
  fs::remove_all(folder);
}

// One gate of the stored netlist is changed in each: the XNOR becomes a NAND,
// the inverting driver a buffer, and the bus driver's enable another input.
TEST(MapProof, OneChangedGateFailsTheProof) {
  const auto folder = run_folder("changed");
  const std::vector<std::pair<std::string, std::string>> netlists{
      {variant(folder, "changed_gate.v", "sg13g2_xnor2_1 _4_ (", "sg13g2_nand2_1 _4_ ("), "same"},
      {variant(folder, "changed_driver.v", "sg13g2_einvn_8 _7_ (", "sg13g2_ebufn_2 _7_ ("), "bus_n"},
      {variant(folder, "changed_enable.v", ".TE_B(drive_n),\n    .Z(bus)", ".TE_B(e),\n    .Z(bus)"), "bus"}};
  for (const auto& [file, output] : netlists) {
    const auto result = prove_mapped(design, file, release_cells, setup_in(folder));
    EXPECT_FALSE(result.proved) << file;
    EXPECT_FALSE(result.passed()) << file;
    EXPECT_TRUE(result.outside.empty()) << file;
    ASSERT_FALSE(result.example.outputs.empty()) << file;
    EXPECT_EQ(result.example.outputs[0][0], output) << file;

    const std::string text = map_report(result);
    EXPECT_NE(text.find("Not equivalent: SAT found an input vector"), std::string::npos) << text;
  }
  fs::remove_all(folder);
}

TEST(MapProof, CellsOutsideTheLibraryFail) {
  const auto folder = run_folder("outside");

  const auto kit = prove_mapped(design, variant(folder, "other_cell.v", "sg13g2_inv_1 _0_ (", "sg13g2_inv_2 _0_ ("),
                                release_cells, setup_in(folder));
  EXPECT_EQ(kit.outside, (std::vector<std::string>{"sg13g2_inv_2"}));
  EXPECT_NE(kit.problem.find("is not part of the design"), std::string::npos) << kit.problem;
  EXPECT_FALSE(kit.passed());

  // The Yosys inverter is still proved equivalent, and the cell check alone fails it.
  const auto yosys = prove_mapped(design, variant(folder, "yosys_cell.v", "sg13g2_inv_1 _0_ (", "\\$_NOT_ _0_ ("),
                                  release_cells, setup_in(folder));
  EXPECT_EQ(yosys.outside, (std::vector<std::string>{"$_NOT_"}));
  EXPECT_TRUE(yosys.proved);
  EXPECT_FALSE(yosys.passed());

  const auto sample = prove_mapped(design, cases + "mapped_release.v", sample_cells, setup_in(folder));
  EXPECT_EQ(sample.outside, (std::vector<std::string>{"sg13g2_einvn_8", "sg13g2_mux4_1"}));
  EXPECT_FALSE(sample.passed());
  const std::string text = map_report(sample);
  EXPECT_NE(text.find("The library has no sg13g2_einvn_8, sg13g2_mux4_1"), std::string::npos) << text;
  fs::remove_all(folder);
}

TEST(MapProof, GarbledNetlistFails) {
  const auto folder = run_folder("garbled");
  // Cut off after the mux4 select, so the module never closes
  std::string text = read(cases + "mapped_release.v");
  text = text.substr(0, text.find("    .X(chosen)"));
  std::ofstream(folder / "garbled.v") << text;
  expect_error([&] { prove_mapped(design, (folder / "garbled.v").string(), release_cells, setup_in(folder)); },
               "garbled.v:1: ERROR: syntax error, unexpected end of file");
  fs::remove_all(folder);
}

// MISSING INPUTS
TEST(MapMissing, MissingFileOrToolFailsAndIsReported) {
  const auto folder = run_folder("missing");
  const std::string report = (folder / "map_tt.md").string();
  auto fails = [&](const std::string& with_design, const std::string& with_library, const MapSetup& setup,
                   const std::string& reason) {
    fs::remove(report);
    expect_error([&] { map_check(with_design, with_library, report, setup); }, reason);
    EXPECT_NE(read(report).find("The run failed"), std::string::npos) << reason;
  };

  fails((folder / "none.v").string(), release_cells, setup_in(folder), "design " + (folder / "none.v").string() + " does not exist");
  fails(design, (folder / "none.lib").string(), setup_in(folder), "library " + (folder / "none.lib").string() + " does not exist");

  MapSetup no_map_script = setup_in(folder);
  no_map_script.map_script = (folder / "none.tcl").string();
  fails(design, release_cells, no_map_script, "map script");

  MapSetup no_prove_script = setup_in(folder);
  no_prove_script.prove_script = (folder / "none.tcl").string();
  fails(design, release_cells, no_prove_script, "proof script");

  MapSetup no_yosys = setup_in(folder);
  no_yosys.yosys = (folder / "noyosys").string();
  fails(design, release_cells, no_yosys, "was not found");

  MapSetup no_folder = setup_in(folder);
  no_folder.run_folder.clear();
  fails(design, release_cells, no_folder, "no run folder");

  expect_error([&] { prove_mapped(design, (folder / "none.v").string(), release_cells, setup_in(folder)); },
               "mapped netlist");
  expect_error([&] { prove_mapped(design, "", release_cells, setup_in(folder)); }, "no mapped netlist was given");
  fs::remove_all(folder);
}

// FAILED YOSYS RUNS
// An executable that runs the given shell lines in place of Yosys
std::string fake_yosys(const fs::path& folder, const std::string& lines) {
  const fs::path script = folder / "fake_yosys";
  std::ofstream(script) << "#!/bin/sh\n" << lines << "\n";
  fs::permissions(script, fs::perms::owner_all);
  return script.string();
}

TEST(MapYosys, UnknownWarningOfASuccessfulRunFails) {
  const auto folder = run_folder("warning");
  MapSetup setup = setup_in(folder);
  setup.yosys = fake_yosys(folder, "echo 'Warning: Replacing memory \\mem with list of registers.'");
  expect_error([&] { map_design(design, release_cells, setup); }, "map.log:1: Warning: Replacing memory");
  fs::remove_all(folder);
}

TEST(MapYosys, SilentRunCrashOrTimeOutFails) {
  const auto folder = run_folder("crash");
  MapSetup setup = setup_in(folder);

  setup.yosys = fake_yosys(folder, "exit 0");
  expect_error([&] { map_design(design, release_cells, setup); }, "Yosys wrote no " + setup.run_folder + "/mapped.v");
  expect_error([&] { prove_mapped(design, cases + "mapped_release.v", release_cells, setup); },
               "Yosys wrote no " + setup.run_folder + "/mapped_cells.json");

  setup.yosys = fake_yosys(folder, "kill -SEGV $$");
  expect_error([&] { map_design(design, release_cells, setup); }, "Yosys exited with 139 while mapping");

  setup.yosys = fake_yosys(folder, "sleep 5");
  setup.timeout = 1;
  expect_error([&] { map_design(design, release_cells, setup); }, "Yosys timed out after 1 s");
  fs::remove_all(folder);
}
