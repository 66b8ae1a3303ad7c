#include <algorithm>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include <gtest/gtest.h>

#include "checks/map.hpp"
#include "common/error.hpp"
#include "common/text.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::checks;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/map/";
const std::string design = source + "/sta/map_design.v";
const std::string release_cells = cases + "release_cells.lib";
const std::string sample_cells = cases + "sample_cells.lib";
const std::string buffer_design = cases + "buffer_design.v";
const std::string buffer_library = cases + "buffer_cells.lib";
const std::string near_buffer_library = cases + "near_buffer_cells.lib";
const std::string kit_like_library = cases + "kit_like_cells.lib";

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

const std::string kClassicLog =
    "ABC: + read_lib -w release_cells.lib \n"
    "ABC: Library \"release_cells\" from \"release_cells.lib\" has 6 cells (2 skipped: 0 seq; 2 tri-state; 0 no func; "
    "0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.00 sec\n"
    "ABC: + strash \n"
    "ABC: + dch -f \n"
    "ABC: + map \n"
    "ABC: + topo \n";

const std::string kDefaultLog =
    "ABC: Library \"kit\" from \"kit.lib\" has 54 cells (30 skipped: 14 seq; 6 tri-state; 1 no func; 9 dont_use; "
    "0 with 2 outputs; 0 with 3+ outputs).  Time =     0.06 sec\n"
    "ABC: + &dch -f \n"
    "ABC: + &nf \n"
    "ABC: + &put \n";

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
      "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\n"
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
           "ABC: Warning: The network is combinational.",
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

TEST(MapLog, AbcRunNamesTheScriptAndTheSkippedCells) {
  const auto classic = abc_run(kClassicLog, "map.log");
  EXPECT_TRUE(classic.called);
  EXPECT_EQ(classic.script, kClassicScript);
  EXPECT_EQ(classic.kept, 6);
  EXPECT_EQ(classic.three_state, 2);

  const auto standard = abc_run(kDefaultLog, "map.log");
  EXPECT_EQ(standard.script, kDefaultScript);
  EXPECT_EQ(standard.kept, 54);
  EXPECT_EQ(standard.skipped, 30);
  EXPECT_EQ(standard.sequential, 14);
  EXPECT_EQ(standard.three_state, 6);
  EXPECT_EQ(standard.no_function, 1);
  EXPECT_EQ(standard.dont_use, 9);

  EXPECT_FALSE(abc_run("Don't call ABC as there is nothing to map.\n", "map.log").called);
}

TEST(MapLog, GarbledAbcLogFails) {
  const std::string library_line = split_lines(kClassicLog)[1] + "\n";
  expect_error([] { abc_run("ABC: + strash \n", "map.log"); }, "map.log: ABC ran neither &nf nor map");
  expect_error([] { abc_run(kClassicLog + "ABC: + &nf \n", "map.log"); }, "map.log:7: ABC ran both &nf and map");
  expect_error([] { abc_run(kClassicLog + "ABC: + map \n", "map.log"); }, "map.log:7: ABC mapped 2 times");
  expect_error([] { abc_run("ABC: + map \n", "map.log"); }, "ABC mapped without a line that counts the library's cells");
  expect_error([&] { abc_run(kClassicLog + library_line, "map.log"); }, "map.log:7: a second ABC library line; the first is on line 2");
  expect_error([] { abc_run("ABC: Library \"x\" from \"x.lib\" has 6 cells.\nABC: + map \n", "map.log"); },
               "map.log:1: an ABC library line that is not understood");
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

TEST(MapDesign, AluIsMappedAndProved) {
  const auto folder = run_folder("alu");
  const auto result = map_design(source + "/sta/alu16.v", release_cells, setup_in(folder));
  EXPECT_TRUE(result.passed());
  EXPECT_EQ(result.abc.script, kClassicScript);
  EXPECT_EQ(result.cells.at("sg13g2_ebufn_2") + result.cells.at("sg13g2_einvn_8"), 16);
  fs::remove_all(folder);
}

// ABC SCRIPT
// A library of one cell, whose body is given
std::string one_cell_library(const fs::path& folder, const std::string& body) {
  const fs::path path = folder / "one_cell.lib";
  std::ofstream(path) << "library (one_cell) {\n  cell (probe_cell) {\n    area : 1.0;\n" << body << "  }\n}\n";
  return path.string();
}

const std::string kInput = "    pin (A) { direction : input; }\n";
const std::string kOutput = "    pin (X) { direction : output; function : \"A\"; }\n";

// Each case is a buffer but for one property.
TEST(MapScript, BufferIsOneInputCopiedToOneOutput) {
  const auto folder = run_folder("buffer");
  const std::vector<std::string> buffer{"probe_cell"}, none;
  const std::vector<std::pair<std::string, std::vector<std::string>>> cells{
      {kInput + kOutput, buffer},
      {kInput + "    pin (X) { direction : output; function : \" ( A ) \"; }\n", buffer},
      {"    dont_use : false;\n" + kInput + kOutput, buffer},
      {kInput + "    pin (X) { direction : output; function : \"!A\"; }\n", none},
      {"    dont_use : true;\n" + kInput + kOutput, none},
      {kInput + "    pin (B) { direction : input; }\n" + kOutput, none},
      {kInput + "    pin (X) { direction : output; function : \"A\"; three_state : \"!A\"; }\n", none},
      {kInput + kOutput + "    pin (Y) { direction : output; function : \"A\"; }\n", none},
      {kInput + "    latch (IQ,IQN) { enable : \"A\"; data_in : \"A\"; }\n" + kOutput, none},
  };
  for (const auto& [body, expected] : cells) EXPECT_EQ(buffer_cells(one_cell_library(folder, body)), expected) << body;

  EXPECT_EQ(buffer_cells(buffer_library), (std::vector<std::string>{"sg13g2_buf_1"}));
  EXPECT_TRUE(buffer_cells(near_buffer_library).empty());
  EXPECT_TRUE(buffer_cells(release_cells).empty());
  EXPECT_EQ(abc_script_for(buffer_cells(buffer_library)), kDefaultScript);
  EXPECT_EQ(abc_script_for({}), kClassicScript);
  EXPECT_THROW(buffer_cells((folder / "none.lib").string()), Error);
  fs::remove_all(folder);
}

// One call maps with the library that lacks a buffer by the classic script
// and with the other by the default one.
TEST(MapScript, EachLibraryGetsItsScript) {
  const auto folder = run_folder("scripts");
  const std::string report = (folder / "map_tt.md").string();
  EXPECT_EQ(map_check(buffer_design, near_buffer_library, report, setup_in(folder), buffer_library), 0);
  const std::string text = read(report);
  EXPECT_NE(text.find("Result: passed."), std::string::npos) << text;
  EXPECT_NE(text.find("| ours | near_buffer_cells.lib | classic | 3 | 4.000 | yes | yes |"), std::string::npos) << text;
  EXPECT_NE(text.find("| kit | buffer_cells.lib | default | 3 | 5.500 | yes | yes |"), std::string::npos) << text;
  EXPECT_NE(text.find("ABC ran the classic map command, because the library has no buffer cell"), std::string::npos);
  EXPECT_NE(text.find("skipped 3: 1 sequential, 1 three-state, 0 without a function, 1 marked dont_use"),
            std::string::npos) << text;
  EXPECT_NE(text.find("because the kit's library has the buffer sg13g2_buf_1."), std::string::npos) << text;
  EXPECT_TRUE(fs::is_regular_file(folder / "yosys" / "kit" / "mapped.v"));
  fs::remove_all(folder);
}

// COMPARISON
TEST(MapCompare, HandMadeNetlistWithTwoLibraries) {
  const auto folder = run_folder("compare");
  const std::string netlist = cases + "compare_mapped.v";
  const auto ours = prove_mapped(buffer_design, netlist, buffer_library, setup_in(folder / "ours"));
  const auto kit = prove_mapped(buffer_design, netlist, kit_like_library, setup_in(folder / "kit"));
  ASSERT_TRUE(ours.passed());
  ASSERT_TRUE(kit.passed());
  EXPECT_EQ(totals(ours).cells, 4);
  EXPECT_DOUBLE_EQ(totals(ours).area, 8.0);
  EXPECT_EQ(totals(kit).cells, 4);
  EXPECT_DOUBLE_EQ(totals(kit).area, 26.0);

  const std::string text = map_report(ours, &kit);
  EXPECT_NE(text.find("| ours | buffer_cells.lib | netlist given | 4 | 8.000 | yes | yes |"), std::string::npos) << text;
  EXPECT_NE(text.find("| kit | kit_like_cells.lib | netlist given | 4 | 26.000 | yes | yes |"), std::string::npos) << text;
  EXPECT_NE(text.find("as many cells as the kit's, and its area is 18.000 um2 (69.2%) smaller."), std::string::npos) << text;
  EXPECT_NE(text.find("| sg13g2_nand2_1 | 2 | 2 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| total | 4 | 4 |"), std::string::npos) << text;

  const std::string swapped = map_report(kit, &ours);
  EXPECT_NE(swapped.find("its area is 18.000 um2 (225.0%) larger."), std::string::npos) << swapped;
  fs::remove_all(folder);
}

TEST(MapCompare, CellTypesOfEitherAndMissingAreas) {
  MapResult ours, kit;
  ours.cells = {{"cell_a", 2}, {"cell_b", 1}};
  ours.areas = {{"cell_a", 1.0}, {"cell_b", 3.0}};
  ours.proved = true;
  kit.cells = {{"cell_b", 1}, {"cell_c", 4}};
  kit.areas = {{"cell_b", 2.0}, {"cell_c", 0.5}};
  kit.proved = true;
  EXPECT_EQ(totals(ours).cells, 3);
  EXPECT_DOUBLE_EQ(totals(ours).area, 5.0);
  EXPECT_EQ(totals(kit).cells, 5);
  EXPECT_DOUBLE_EQ(totals(kit).area, 4.0);

  std::string text = map_report(ours, &kit);
  EXPECT_NE(text.find("Our mapping has 2 cells fewer than the kit's, and its area is 1.000 um2 (25.0%) larger."),
            std::string::npos) << text;
  EXPECT_NE(text.find("| cell_a | 2 | 0 |\n| cell_b | 1 | 1 |\n| cell_c | 0 | 4 |\n| total | 3 | 5 |"),
            std::string::npos) << text;
  text = map_report(kit, &ours);
  EXPECT_NE(text.find("Our mapping has 2 cells more than the kit's, and its area is 1.000 um2 (20.0%) smaller."),
            std::string::npos) << text;

  // A cell that its library lacks is counted without an area, and fails the run
  kit.cells["cell_d"] = 1;
  kit.outside = {"cell_d"};
  EXPECT_EQ(totals(kit).cells, 6);
  EXPECT_DOUBLE_EQ(totals(kit).area, 4.0);
  text = map_report(ours, &kit);
  EXPECT_NE(text.find("Result: failed."), std::string::npos) << text;
  EXPECT_NE(text.find("| 6 | n/a | no | yes |"), std::string::npos) << text;
  EXPECT_NE(text.find("The areas are not compared"), std::string::npos) << text;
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

  fs::remove(report);
  expect_error([&] { map_check(design, release_cells, report, setup_in(folder), (folder / "none.lib").string()); },
               "library " + (folder / "none.lib").string() + " does not exist");
  EXPECT_NE(read(report).find("and the kit's library " + (folder / "none.lib").string()), std::string::npos);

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

// The stand-in writes the netlist and shows the classic script on a library
// with a buffer, or no ABC run at all.
TEST(MapYosys, OtherScriptOrNoAbcRunFails) {
  const auto folder = run_folder("script");
  MapSetup setup = setup_in(folder);
  setup.yosys = fake_yosys(folder, "cp " + cases + "compare_mapped.v \"$MAPPED\"\nprintf '" + kClassicLog + "'");
  expect_error([&] { map_design(buffer_design, buffer_library, setup); },
               "ABC ran the classic script, where the default script was chosen");

  setup.yosys = fake_yosys(folder, "cp " + cases + "compare_mapped.v \"$MAPPED\"");
  expect_error([&] { map_design(buffer_design, buffer_library, setup); }, "ABC ran neither &nf nor map");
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
