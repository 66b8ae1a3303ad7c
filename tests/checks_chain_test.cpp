#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <map>
#include <regex>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "characterise/characterise.hpp"
#include "checks/paths.hpp"
#include "common/corner.hpp"
#include "common/error.hpp"
#include "common/pdk.hpp"
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"

using probearc::Error;
using probearc::checks::build_chain;
using probearc::checks::Chain;
using probearc::checks::ChainCorner;
using probearc::corner_named;
using probearc::checks::chain_cells;
using probearc::checks::chain_corner;
using probearc::checks::chain_deck;
using probearc::checks::chain_spef;
using probearc::checks::chain_tcl;
using probearc::checks::chain_verilog;
using probearc::checks::parse_chain;
using probearc::checks::parse_description;
using probearc::checks::write_chain;

namespace fs = std::filesystem;

namespace {

const std::string source_dir = PROBEARC_SOURCE_DIR;
const std::string description = source_dir + "/sta/chain.txt";
const std::string four_stages = source_dir + "/tests/cases/paths/chain_four.txt";   // the first four stages of chain.txt
const std::string cells_case = source_dir + "/tests/cases/paths/chain_cells.lib";

std::string read(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

bool holds(const std::string& text, const std::string& needle) { return text.find(needle) != std::string::npos; }

// The case library without the cell groups named.
std::string without_cells(const std::vector<std::string>& names) {
  std::string text = read(cells_case);
  for (const auto& name : names) {
    const size_t start = text.find("  cell (" + name + ")");
    if (start == std::string::npos) throw std::runtime_error(name + " is not in the case library");
    const size_t end = text.find("\n  }\n", start);
    text.erase(start, end + 5 - start);
  }
  return text;
}

// The shipped header of a corner
probearc::liberty::Header shipped_header(const std::string& corner) {
  return probearc::liberty::read_header(probearc::characterise::shipped_liberty_path(corner_named(corner)));
}

ChainCorner at(const std::string& corner) { return chain_corner(corner_named(corner), shipped_header(corner), "shipped header"); }

// The cells of a case library under the shipped header of a corner
std::string with_header(const std::string& text, const std::string& corner) {
  std::vector<std::string> cells;
  for (size_t start = text.find("  cell ("); start != std::string::npos; start = text.find("  cell (", start + 1)) {
    const size_t end = text.find("\n  }\n", start);
    if (end == std::string::npos) throw std::runtime_error("unclosed cell group in the case library");
    cells.push_back(text.substr(start, end + 4 - start));
  }
  return probearc::liberty::write_library(shipped_header(corner), "chain_cells", cells);
}

std::vector<std::string> names_of(const std::vector<probearc::checks::ChainStage>& stages) {
  std::vector<std::string> names;
  for (const auto& stage : stages) names.push_back(stage.name);
  return names;
}

void expect_error(const std::function<void()>& action, const std::string& needle) {
  try {
    action();
    FAIL() << "no error, expected one holding '" << needle << "'";
  } catch (const Error& error) {
    EXPECT_TRUE(holds(error.what(), needle)) << error.what();
  }
}

class ChainFiles : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string pattern = (fs::temp_directory_path() / "probearc_chain_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    folder_ = pattern;
  }
  void TearDown() override { fs::remove_all(folder_); }

  std::string write(const std::string& name, const std::string& text) {
    std::ofstream(folder_ / name) << text;
    return (folder_ / name).string();
  }

  Chain chain_from(const std::string& library_text) {
    return build_chain(parse_chain(read(four_stages), four_stages), chain_cells(write("library.lib", library_text)));
  }

  // The case library under the header of a corner
  std::string headed(const std::string& corner = "tt", const std::vector<std::string>& left_out = {}) {
    return write("library_" + corner + ".lib", with_header(left_out.empty() ? read(cells_case) : without_cells(left_out), corner));
  }

  // The four stages with a wire line of this value
  std::string four_with_wire(const std::string& value = "2") {
    return write("four_wire.txt", read(four_stages) + "\nwire " + value + " fF\n");
  }

  fs::path folder_;
};

// A rising and a falling measure of one deck, in ns.
std::map<std::string, double> run_deck(const fs::path& folder, const std::string& deck) {
  fs::create_directories(folder);
  fs::copy_file(probearc::pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit",
                fs::copy_options::overwrite_existing);
  std::ofstream(folder / "deck.sp") << deck;
  const std::string command = "cd '" + folder.string() + "' && PDK=ihp-sg13g2 ngspice -b -o deck.log deck.sp > console.txt 2>&1";
  if (std::system(command.c_str()) != 0) throw std::runtime_error("ngspice failed in " + folder.string());

  std::map<std::string, double> values;
  std::istringstream log(read(folder / "deck.log"));
  std::string line;
  while (std::getline(log, line)) {
    std::istringstream words(line);
    std::string tool, kind, name, equals, value;
    if (words >> tool >> kind >> name >> equals >> value && tool == "probearc" && kind == "path" && equals == "=")
      values[name] = std::stod(value) * 1e9;
  }
  return values;
}

}  // namespace

// DESCRIPTION
TEST(ChainDescription, ReadsStagesAndTies) {
  auto stages = parse_chain("# side inputs\nx sg13g2_xnor2_1 A B=1  # comment\n\nn sg13g2_nor4_2 A B=0 C=0 D=0\n", "chain");
  ASSERT_EQ(stages.size(), 2u);
  EXPECT_EQ(stages[0].cell, "sg13g2_xnor2_1");
  EXPECT_EQ(stages[0].path_pin, "A");
  ASSERT_EQ(stages[0].ties.size(), 1u);
  EXPECT_EQ(stages[0].ties[0].first, "B");
  EXPECT_TRUE(stages[0].ties[0].second);
  EXPECT_EQ(stages[1].line, 4);
  EXPECT_FALSE(stages[1].ties[2].second);
}

TEST(ChainDescription, GarbledLinesFail) {
  auto parse = [](const std::string& text) { return [text] { parse_chain(text, "chain"); }; };
  expect_error(parse("x sg13g2_xnor2_1\n"), "chain:1: a stage needs");
  expect_error(parse("x sg13g2_xnor2_1 A B\n"), "PIN=0 or PIN=1, not 'B'");
  expect_error(parse("x sg13g2_xnor2_1 A B=2\n"), "not 'B=2'");
  expect_error(parse("x sg13g2_xnor2_1 A B=\n"), "not 'B='");
  expect_error(parse("x sg13g2_xnor2_1 A =1\n"), "not '=1'");
  expect_error(parse("x sg13g2_xnor2_1 A A=1\n"), "pin A of stage x is named twice");
  expect_error(parse("n sg13g2_nor4_2 A B=0 B=1 C=0 D=0\n"), "pin B of stage n is named twice");
  expect_error(parse("x sg13g2_xnor2_1 A B=1\n\nx sg13g2_xnor2_1 A B=1\n"), "chain:3: stage x repeated (first on line 1)");
  expect_error(parse("1x sg13g2_xnor2_1 A B=1\n"), "'1x' is not a name");
  expect_error(parse("# nothing\n\n"), "holds no stage");
}

TEST(ChainDescription, ReadsTheWire) {
  auto parsed = parse_description("x sg13g2_xnor2_1 A B=1\n\nwire 1.5 fF  # lumped\n", "chain");
  EXPECT_DOUBLE_EQ(parsed.wire, 1.5e-15);
  EXPECT_EQ(parsed.wire_line, 3);
  ASSERT_EQ(parsed.stages.size(), 1u);
  EXPECT_EQ(parse_description("x sg13g2_xnor2_1 A B=1\n", "chain").wire_line, 0);

  const std::string product = read(description);
  EXPECT_DOUBLE_EQ(parse_description(product, description).wire, 2e-15);
  EXPECT_EQ(parse_chain(product, description).size(), 8u);
}

TEST(ChainDescription, GarbledWireFails) {
  auto parse = [](const std::string& text) { return [text] { parse_description("x sg13g2_xnor2_1 A B=1\n" + text, "chain"); }; };
  expect_error(parse("wire 2\n"), "chain:2: a wire line is 'wire VALUE fF'");
  expect_error(parse("wire 2 pF\n"), "a wire line is 'wire VALUE fF'");
  expect_error(parse("wire 2 fF 3\n"), "a wire line is 'wire VALUE fF'");
  expect_error(parse("wire 2fF fF\n"), "wire '2fF' is not a positive number of fF");
  expect_error(parse("wire two fF\n"), "wire 'two' is not a positive number");
  expect_error(parse("wire 0 fF\n"), "wire '0' is not a positive number");
  expect_error(parse("wire -1 fF\n"), "wire '-1' is not a positive number");
  expect_error(parse("wire nan fF\n"), "wire 'nan' is not a positive number");
  expect_error(parse("wire 2 fF\nwire 2 fF\n"), "chain:3: wire repeated (first on line 2)");
}

// LIBRARY CELLS
TEST_F(ChainFiles, CellsOfTheCaseLibrary) {
  auto cells = chain_cells(cells_case);
  ASSERT_EQ(cells.count("sg13g2_mux4_1"), 1u);
  EXPECT_EQ(cells["sg13g2_mux4_1"].output, "X");
  EXPECT_EQ(cells["sg13g2_mux4_1"].inputs.size(), 6u);
  EXPECT_EQ(cells["sg13g2_ebufn_2"].three_state, "TE_B");
}

TEST_F(ChainFiles, MissingOrGarbledLibraryFails) {
  EXPECT_THROW(chain_cells((folder_ / "none.lib").string()), Error);
  EXPECT_THROW(chain_cells(write("garbled.lib", "library (x) {\n  cell (a) {\n")), Error);
  expect_error([&] { chain_cells(write("cell.lib", "cell (x) {\n}\n")); }, "not library");
}

// CHAIN
TEST_F(ChainFiles, FullLibraryKeepsEveryStage) {
  Chain chain = chain_from(read(cells_case));
  EXPECT_EQ(names_of(chain.stages), (std::vector<std::string>{"xnor2", "nor4", "a221oi", "mux4"}));
  EXPECT_TRUE(chain.left_out.empty());
  EXPECT_EQ(chain.inverting, (std::vector<bool>{false, true, true, false}));
  EXPECT_FALSE(chain.short_inverting);

  const std::string verilog = chain_verilog(chain);
  EXPECT_TRUE(holds(verilog, "sg13g2_a221oi_1 s_a221oi (.A1(s2), .A2(1'b1), .B1(1'b1), .B2(1'b0), .C1(1'b0), .Y(s3));"));
  EXPECT_TRUE(holds(verilog, "sg13g2_mux4_1 l_mux4_2 (.A0(l7), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(out_long));"));
  EXPECT_TRUE(holds(chain_tcl(chain, at("tt")), "  rise rise rise out\n"));
}

TEST_F(ChainFiles, ProductChainKeepsEveryStage) {
  Chain chain = build_chain(parse_chain(read(description), description), chain_cells(cells_case));
  EXPECT_EQ(names_of(chain.stages),
            (std::vector<std::string>{"xnor2", "ebufn2", "nor4", "einvn8", "a221oi", "mux4", "nand2", "inv"}));
  EXPECT_TRUE(chain.left_out.empty());
  EXPECT_EQ(chain.inverting, (std::vector<bool>{false, false, true, true, true, false, true, true}));
  EXPECT_TRUE(chain.short_inverting);
}

TEST_F(ChainFiles, LeftOutCellDropsItsStage) {
  Chain chain = chain_from(without_cells({"sg13g2_a221oi_1"}));
  EXPECT_EQ(names_of(chain.stages), (std::vector<std::string>{"xnor2", "nor4", "mux4"}));
  EXPECT_EQ(names_of(chain.left_out), (std::vector<std::string>{"a221oi"}));
  EXPECT_TRUE(chain.short_inverting);

  // xnor2 to nor4 to mux4 in both chains, and the long chain back to xnor2
  const std::string verilog = chain_verilog(chain);
  EXPECT_FALSE(holds(verilog, "a221oi_1 "));
  EXPECT_TRUE(holds(verilog, "wire s1, s2;"));
  EXPECT_TRUE(holds(verilog, "sg13g2_xnor2_1 s_xnor2 (.A(in), .B(1'b1), .Y(s1));"));
  EXPECT_TRUE(holds(verilog, "sg13g2_nor4_2 s_nor4 (.A(s1), .B(1'b0), .C(1'b0), .D(1'b0), .Y(s2));"));
  EXPECT_TRUE(holds(verilog, "sg13g2_mux4_1 s_mux4 (.A0(s2), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(out));"));
  EXPECT_TRUE(holds(verilog, "sg13g2_mux4_1 l_mux4_1 (.A0(l2), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(l3));"));
  EXPECT_TRUE(holds(verilog, "sg13g2_xnor2_1 l_xnor2_2 (.A(l3), .B(1'b1), .Y(l4));"));
  EXPECT_TRUE(holds(verilog, "sg13g2_mux4_1 l_mux4_2 (.A0(l5), .A1(1'b0), .A2(1'b0), .A3(1'b0), .S0(1'b0), .S1(1'b0), .X(out_long));"));

  // One inverting stage is gone, so the short chain ends on the opposite edge.
  const std::string tcl = chain_tcl(chain, at("tt"));
  EXPECT_TRUE(holds(tcl, "set path_pins {s_xnor2 A s_nor4 A s_mux4 A0 l_xnor2_1 A"));
  EXPECT_TRUE(holds(tcl, "  rise rise fall out\n  fall fall rise out\n"));
  EXPECT_TRUE(holds(tcl, "  long_rise rise rise out_long\n  long_fall fall fall out_long\n"));
  EXPECT_TRUE(holds(tcl, "set left_out_stages {a221oi}"));
}

TEST_F(ChainFiles, LibraryWithoutChainCellsFails) {
  expect_error([&] { chain_from(without_cells({"sg13g2_xnor2_1", "sg13g2_nor4_2", "sg13g2_a221oi_1", "sg13g2_mux4_1"})); },
               "no stage of the chain is in the library (left out: xnor2, nor4, a221oi, mux4)");
}

TEST_F(ChainFiles, EnabledTriStateStages) {
  auto cells = chain_cells(cells_case);
  Chain chain = build_chain(parse_chain("buffer sg13g2_ebufn_2 A TE_B=0\ninverter sg13g2_einvn_8 A TE_B=0\n", "chain"), cells);
  EXPECT_EQ(chain.outputs, (std::vector<std::string>{"Z", "Z"}));
  EXPECT_EQ(chain.inverting, (std::vector<bool>{false, true}));
  EXPECT_TRUE(chain.short_inverting);
  EXPECT_TRUE(holds(chain_verilog(chain), "sg13g2_ebufn_2 s_buffer (.A(in), .TE_B(1'b0), .Z(s1));"));

  expect_error([&] { build_chain(parse_chain("buffer sg13g2_ebufn_2 A TE_B=1\n", "chain"), cells); },
               "leave output Z in high impedance");
}

TEST_F(ChainFiles, StageThatDoesNotMatchItsCellFails) {
  auto cells = chain_cells(cells_case);
  auto build = [&](const std::string& text) { return [&cells, text] { build_chain(parse_chain(text, "chain"), cells); }; };
  expect_error(build("n sg13g2_nor4_2 A B=0 C=0\n"), "stage n (sg13g2_nor4_2, line 1): input D is not tied");
  expect_error(build("n sg13g2_nor4_2 A B=0 C=0 D=0 E=0\n"), "E is not an input of the cell");
  expect_error(build("n sg13g2_nor4_2 Y B=0 C=0 D=0\n"), "path pin Y is not an input");
  expect_error(build("n sg13g2_nor4_2 A B=0 C=0 D=0 Y=0\n"), "Y is not an input");
  expect_error(build("n sg13g2_nor4_2 A B=0 C=1 D=0\n"), "Y does not follow A");
  expect_error(build("x sg13g2_xnor2_1 A B=1\nm sg13g2_mux4_1 A0 A1=0 A2=0 A3=0 S0=1 S1=0\n"), "X does not follow A0");
}

// WIRES
// xnor2, nor4 and mux4: three nets in the short chain and six in the long one,
// each with the 1.5 fF of the description in the SPEF's FF unit.
TEST_F(ChainFiles, SpefHoldsTheWireOfEveryStageNet) {
  Chain chain = chain_from(without_cells({"sg13g2_a221oi_1"}));
  chain.wire = 1.5e-15;
  const std::string spef = chain_spef(chain);
  EXPECT_TRUE(holds(spef, "*SPEF \"IEEE 1481-1998\"\n*DESIGN \"chain\"\n"));
  EXPECT_TRUE(holds(spef, "*DIVIDER /\n*DELIMITER :\n*BUS_DELIMITER [ ]\n*T_UNIT 1 NS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n"));
  EXPECT_TRUE(holds(spef,
                    "*D_NET s1 1.5\n*CONN\n*I s_xnor2:Y O *D sg13g2_xnor2_1\n*I s_nor4:A I *D sg13g2_nor4_2\n"
                    "*CAP\n1 s_xnor2:Y 1.5\n*RES\n1 s_xnor2:Y s_nor4:A 0\n*END\n"));
  EXPECT_TRUE(holds(spef, "*D_NET out 1.5\n*CONN\n*P out O\n*I s_mux4:X O *D sg13g2_mux4_1\n*CAP\n1 s_mux4:X 1.5\n"
                          "*RES\n1 s_mux4:X out 0\n*END\n"));
  EXPECT_TRUE(holds(spef, "*D_NET l3 1.5\n*CONN\n*I l_mux4_1:X O *D sg13g2_mux4_1\n*I l_xnor2_2:A I *D sg13g2_xnor2_1\n"));
  EXPECT_TRUE(holds(spef, "*D_NET out_long 1.5\n*CONN\n*P out_long O\n*I l_mux4_2:X O"));

  size_t nets = 0;
  for (size_t at = spef.find("*D_NET "); at != std::string::npos; at = spef.find("*D_NET ", at + 1)) ++nets;
  EXPECT_EQ(nets, 9u);
  EXPECT_EQ(probearc::checks::wire_nets(chain),
            (std::vector<std::string>{"s1", "s2", "out", "l1", "l2", "l3", "l4", "l5", "out_long"}));
  EXPECT_TRUE(holds(chain_tcl(chain, at("tt")), "set wire_nets {s1 s2 out l1 l2 l3 l4 l5 out_long}\nset wire_capacitance 0.0015 "));
}

TEST_F(ChainFiles, ChainWithoutWireFails) {
  Chain chain = chain_from(read(cells_case));
  expect_error([&] { chain_spef(chain); }, "no wire capacitance");
  expect_error([&] { chain_deck(chain, {}, at("tt")); }, "no wire capacitance");
  expect_error([&] { write_chain(four_stages, headed(), probearc::netlist::default_netlist_path(), (folder_ / "chain").string(),
                                 corner_named("tt")); },
               "no 'wire VALUE fF' line");
  EXPECT_FALSE(fs::exists(folder_ / "chain" / "chain.v"));
}

// Two inverting stages in either order leave the chain positive, and one makes it inverting.
TEST_F(ChainFiles, ShortChainSenseIsTheParity) {
  auto cells = chain_cells(cells_case);
  const std::string nor4 = "n sg13g2_nor4_2 A B=0 C=0 D=0\n";
  const std::string a221oi = "a sg13g2_a221oi_1 A1 A2=1 B1=1 B2=0 C1=0\n";
  const std::string xnor2 = "x sg13g2_xnor2_1 A B=1\n";
  EXPECT_FALSE(build_chain(parse_chain(nor4 + a221oi, "chain"), cells).short_inverting);
  EXPECT_FALSE(build_chain(parse_chain(a221oi + nor4, "chain"), cells).short_inverting);
  EXPECT_TRUE(build_chain(parse_chain(xnor2 + nor4, "chain"), cells).short_inverting);
  EXPECT_TRUE(build_chain(parse_chain(nor4 + xnor2, "chain"), cells).short_inverting);
}

// DECK
TEST_F(ChainFiles, DeckFollowsTheNetlistPortsAndEdges) {
  Chain chain = chain_from(without_cells({"sg13g2_a221oi_1"}));
  chain.wire = 2e-15;
  auto files = write_chain(four_with_wire(), headed("tt", {"sg13g2_a221oi_1"}), probearc::netlist::default_netlist_path(),
                           (folder_ / "chain").string(), corner_named("tt"));
  EXPECT_EQ(names_of(files.stages), names_of(chain.stages));
  EXPECT_DOUBLE_EQ(files.wire, 2e-15);

  const std::string deck = read(folder_ / "chain" / "chain.sp");
  EXPECT_TRUE(holds(deck, "Xs_nor4 s2 s1 zero zero zero vdd vss sg13g2_nor4_2\n"));
  EXPECT_TRUE(holds(deck, "Xs_mux4 out s2 zero zero zero zero zero vdd vss sg13g2_mux4_1\n"));
  EXPECT_TRUE(holds(deck, "Xl_xnor2_2 l4 l3 one vdd vss sg13g2_xnor2_1\n"));
  EXPECT_TRUE(holds(deck, "meas tran path_rise trig v(in) val=0.6 rise=1 targ v(out) val=0.6 fall=1\n"));
  EXPECT_TRUE(holds(deck, "meas tran path_long_fall trig v(in) val=0.6 fall=1 targ v(out_long) val=0.6 fall=1\n"));
  EXPECT_TRUE(holds(read(folder_ / "chain" / "chain.v"), "module chain (in, out, out_long);"));
  EXPECT_TRUE(fs::exists(folder_ / "chain" / "chain.tcl"));
  EXPECT_TRUE(holds(read(folder_ / "chain" / "chain.spef"), "*D_NET s2 2\n"));

  // Wires at zero, then at the description's value for the last two edges
  EXPECT_TRUE(holds(deck, ".param wire=0\n"));
  EXPECT_TRUE(holds(deck, "Xs_nor4 s2 s1 zero zero zero vdd vss sg13g2_nor4_2\nCwire_s2 s2 0 {wire}\n"));
  EXPECT_TRUE(holds(deck, "Cwire_out out 0 {wire}\nCout out 0 10f\n"));
  EXPECT_TRUE(holds(deck, "Cwire_out_long out_long 0 {wire}\nCout_long out_long 0 10f\n"));
  EXPECT_TRUE(holds(deck, "let wire_off = @cwire_s1[capacitance]\necho probearc wire off = $&wire_off\n"));
  EXPECT_TRUE(holds(deck, "* RISING INPUT WITH WIRES\nalterparam wire=2e-15\nalterparam vstart=0\nalterparam vend=1.2\nreset\n"));
  EXPECT_TRUE(holds(deck, "meas tran path_wire_long_fall trig v(in) val=0.6 fall=1 targ v(out_long) val=0.6 fall=1\n"));
  EXPECT_TRUE(holds(deck, "echo probearc wire on = $&wire_on\n"));
  EXPECT_LT(deck.find("echo probearc path long_fall"), deck.find("alterparam wire="));

  expect_error([&] { chain_deck(chain, {{"sg13g2_xnor2_1", {"Y", "A", "B", "VDD", "VSS"}}}, at("tt")); },
               "no .subckt port list for sg13g2_nor4_2");
  expect_error([&] { chain_deck(chain, {{"sg13g2_xnor2_1", {"Y", "A", "B", "EN", "VDD", "VSS"}}}, at("tt")); },
               "port EN of sg13g2_xnor2_1 is not in stage xnor2");
  expect_error([&] { chain_deck(chain, {{"sg13g2_xnor2_1", {"Y", "A", "VDD", "VSS"}}}, at("tt")); },
               "sg13g2_xnor2_1 has no port B in the netlist");
}

// CORNERS
// The numbers of the tt deck before the corner was taken from the table
TEST_F(ChainFiles, TtDeckKeepsItsNumbers) {
  write_chain(four_with_wire(), headed(), probearc::netlist::default_netlist_path(), (folder_ / "chain").string(), corner_named("tt"));
  const std::string deck = read(folder_ / "chain" / "chain.sp");
  EXPECT_TRUE(holds(deck, "\n.lib cornerMOSlv.lib mos_tt\n.include sg13g2_stdcell.spice\n.temp 25\n"));
  EXPECT_TRUE(holds(deck, "VDD vdd 0 1.2\nVSS vss 0 0\nVONE one 0 1.2\nVZERO zero 0 0\n"));
  EXPECT_TRUE(holds(deck, ".param vstart=0 vend=1.2\nVIN in 0 PWL(0 {vstart} {1e-9+1.66666667e-10*0} {vstart+(vend-vstart)*0} {1e-9+1.66666667e-10*1} {vstart+(vend-vstart)*1})\n"));
  EXPECT_TRUE(holds(deck, "* FALLING INPUT\nalterparam vstart=1.2\nalterparam vend=0\nreset\ntran 2p 6n 0 10p\n"));
  EXPECT_TRUE(holds(deck, "meas tran path_fall trig v(in) val=0.6 fall=1 targ v(out) val=0.6 fall=1\n"));
  EXPECT_TRUE(holds(deck, "meas tran path_wire_long_rise trig v(in) val=0.6 rise=1 targ v(out_long) val=0.6 rise=1\n"));
  EXPECT_TRUE(holds(read(folder_ / "chain" / "chain.tcl"), "set chain_corner tt\nset input_transition 0.1 "));
}

TEST_F(ChainFiles, SlowCornerDeckTakesItsSectionSupplyAndLevels) {
  const auto header = shipped_header("slow_1p08V_125C");
  write_chain(four_with_wire(), headed("slow_1p08V_125C"), probearc::netlist::default_netlist_path(), (folder_ / "chain").string(),
              corner_named("slow_1p08V_125C"));
  const std::string deck = read(folder_ / "chain" / "chain.sp");
  EXPECT_TRUE(holds(deck, "\n.lib cornerMOSlv.lib mos_ss\n.include sg13g2_stdcell.spice\n.temp 125\n"));
  EXPECT_TRUE(holds(deck, "VDD vdd 0 1.08\nVSS vss 0 0\nVONE one 0 1.08\nVZERO zero 0 0\n"));
  EXPECT_TRUE(holds(deck, ".param vstart=0 vend=1.08\n"));
  EXPECT_TRUE(holds(deck, "alterparam vstart=1.08\nalterparam vend=0\n"));
  EXPECT_TRUE(holds(deck, "alterparam vstart=0\nalterparam vend=1.08\n"));
  EXPECT_FALSE(holds(deck, "1.2"));
  EXPECT_FALSE(holds(deck, "mos_tt"));

  // Every level is the header's share of 1.08 V: the input's for the trigger,
  // the output's for the target
  std::regex measure(R"(meas tran \w+ trig v\(in\) val=(\S+) (rise|fall)=1 targ v\(\w+\) val=(\S+) (rise|fall)=1)");
  int measures = 0;
  for (auto match = std::sregex_iterator(deck.begin(), deck.end(), measure); match != std::sregex_iterator(); ++match, ++measures) {
    const bool input_rises = (*match)[2] == "rise", output_rises = (*match)[4] == "rise";
    const double trigger = (input_rises ? header.input_threshold_pct_rise : header.input_threshold_pct_fall) / 100 * 1.08;
    const double target = (output_rises ? header.output_threshold_pct_rise : header.output_threshold_pct_fall) / 100 * 1.08;
    EXPECT_NEAR(std::stod((*match)[1]), trigger, 1e-9) << match->str();
    EXPECT_NEAR(std::stod((*match)[3]), target, 1e-9) << match->str();
  }
  EXPECT_EQ(measures, 8);
  EXPECT_TRUE(holds(deck, "trig v(in) val=0.54 rise=1"));

  // The same 0.1 ns in OpenSTA and, through the header's slew thresholds, in the ramp
  EXPECT_TRUE(holds(read(folder_ / "chain" / "chain.tcl"), "set chain_corner slow_1p08V_125C\nset input_transition 0.1 "));
  EXPECT_TRUE(holds(deck, "VIN in 0 PWL(0 {vstart} {1e-9+1.66666667e-10*0} {vstart+(vend-vstart)*0} {1e-9+1.66666667e-10*1} {vstart+(vend-vstart)*1})\n"));
}

TEST_F(ChainFiles, UnknownOrProcessCornerFails) {
  expect_error([&] { corner_named("slow_1p08V_25C"); }, "unknown corner 'slow_1p08V_25C'");
  // ss is at 1.2 V and 25 C like the tt header, but has no Liberty of its own
  expect_error([&] { write_chain(four_with_wire(), headed(), probearc::netlist::default_netlist_path(), (folder_ / "chain").string(),
                                 corner_named("ss")); },
               "corner ss has no Liberty");
  EXPECT_FALSE(fs::exists(folder_ / "chain" / "chain.sp"));
}

TEST_F(ChainFiles, HeaderAtAnotherCornerFails) {
  const std::string slow = headed("slow_1p08V_125C"), tt = headed("tt");
  expect_error([&] { write_chain(four_with_wire(), slow, probearc::netlist::default_netlist_path(), (folder_ / "chain").string(),
                                 corner_named("tt")); },
               "is at 1.08 V and 125 C, not at tt's 1.2 V and 25 C");
  expect_error([&] { write_chain(four_with_wire(), tt, probearc::netlist::default_netlist_path(), (folder_ / "chain").string(),
                                 corner_named("slow_1p08V_125C")); },
               "is at 1.2 V and 25 C, not at slow_1p08V_125C's 1.08 V and 125 C");
  expect_error([&] { write_chain(four_with_wire(), headed("fast_1p32V_m40C"), probearc::netlist::default_netlist_path(),
                                 (folder_ / "chain").string(), corner_named("slow_1p08V_125C")); },
               "is at 1.32 V and -40 C");
  EXPECT_FALSE(fs::exists(folder_ / "chain" / "chain.sp"));
}

TEST_F(ChainFiles, LibraryWithoutHeaderFails) {
  EXPECT_THROW(write_chain(four_with_wire(), cells_case, probearc::netlist::default_netlist_path(), (folder_ / "chain").string(),
                           corner_named("tt")),
               Error);
  EXPECT_FALSE(fs::exists(folder_ / "chain" / "chain.sp"));
}

// Unequal thresholds in both orders: each edge takes its own level
TEST_F(ChainFiles, EachEdgeTakesItsOwnThreshold) {
  auto header = shipped_header("tt");
  header.input_threshold_pct_rise = 40;
  header.input_threshold_pct_fall = 60;
  header.output_threshold_pct_rise = 55;
  header.output_threshold_pct_fall = 45;
  Chain chain = chain_from(read(cells_case));
  chain.wire = 2e-15;
  std::map<std::string, std::vector<std::string>> ports;
  for (const auto& stage : chain.stages)
    ports[stage.cell] = probearc::netlist::read_cell(probearc::netlist::default_netlist_path(), stage.cell).ports;
  const std::string deck = chain_deck(chain, ports, chain_corner(corner_named("tt"), header, "header"));
  EXPECT_TRUE(holds(deck, "meas tran path_rise trig v(in) val=0.48 rise=1 targ v(out) val=0.66 rise=1\n"));
  EXPECT_TRUE(holds(deck, "meas tran path_fall trig v(in) val=0.72 fall=1 targ v(out) val=0.54 fall=1\n"));

  std::swap(header.input_threshold_pct_rise, header.input_threshold_pct_fall);
  std::swap(header.output_threshold_pct_rise, header.output_threshold_pct_fall);
  const std::string swapped = chain_deck(chain, ports, chain_corner(corner_named("tt"), header, "header"));
  EXPECT_TRUE(holds(swapped, "meas tran path_rise trig v(in) val=0.72 rise=1 targ v(out) val=0.54 rise=1\n"));
  EXPECT_TRUE(holds(swapped, "meas tran path_fall trig v(in) val=0.48 fall=1 targ v(out) val=0.66 fall=1\n"));
}

// The ramp is the transition times slew_derate_from_library over the span of the slew thresholds.
TEST(ChainCorner, RampFollowsTheHeader) {
  auto header = shipped_header("tt");
  EXPECT_NEAR(chain_corner(corner_named("tt"), header, "header").ramp, 0.1e-9 / 0.6, 1e-18);
  header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 30;
  header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 70;
  header.slew_derate_from_library = 0.5;
  const auto corner = chain_corner(corner_named("tt"), header, "header");
  EXPECT_NEAR(corner.ramp, 125e-12, 1e-18);
  EXPECT_DOUBLE_EQ(corner.transition, 0.1e-9);
}

TEST(ChainCorner, ThresholdJustInsideAndPastItsLimits) {
  const auto tt = corner_named("tt");
  auto with = [&](double percent) {
    auto header = shipped_header("tt");
    header.output_threshold_pct_fall = percent;
    return header;
  };
  EXPECT_NEAR(chain_corner(tt, with(0.5), "header").output_fall, 0.006, 1e-12);
  EXPECT_NEAR(chain_corner(tt, with(99.5), "header").output_fall, 1.194, 1e-12);
  expect_error([&] { chain_corner(tt, with(0), "header"); }, "header: output_threshold_pct_fall is 0, not between 0 and 100");
  expect_error([&] { chain_corner(tt, with(100), "header"); }, "output_threshold_pct_fall is 100");

  auto header = shipped_header("tt");
  header.slew_upper_threshold_pct_rise = header.slew_upper_threshold_pct_fall = 20;
  header.slew_lower_threshold_pct_rise = header.slew_lower_threshold_pct_fall = 80;
  expect_error([&] { chain_corner(tt, header, "header"); }, "slew_upper_threshold_pct_rise is not above");
  header = shipped_header("tt");
  header.slew_derate_from_library = 0;
  expect_error([&] { chain_corner(tt, header, "header"); }, "header: slew_derate_from_library must be positive");
}

TEST_F(ChainFiles, MissingDescriptionFails) {
  expect_error([&] { write_chain(four_with_wire("0"), headed(), probearc::netlist::default_netlist_path(), (folder_ / "chain").string(),
                                 corner_named("tt")); },
               "not a positive number");
  EXPECT_THROW(write_chain((folder_ / "none.txt").string(), headed(), probearc::netlist::default_netlist_path(),
                           (folder_ / "chain").string(), corner_named("tt")),
               Error);
}

// SECOND SIMULATION
// The falling edges of the generated deck come after alterparam and reset. A
// deck with the falling ramp written out, and one with the rising ramp, must
// give the same delays, or an edge or its DC start was swapped.
TEST_F(ChainFiles, EachEdgeMatchesItsOwnDeck) {
  write_chain(description, headed(), probearc::netlist::default_netlist_path(), (folder_ / "chain").string(), corner_named("tt"));
  const std::string deck = read(folder_ / "chain" / "chain.sp");
  const auto generated = run_deck(folder_ / "generated", deck);
  ASSERT_TRUE(holds(deck.substr(0, deck.find(".param vstart")), ".param wire=0\n"));

  const std::string body = deck.substr(0, deck.find(".param vstart"));
  const std::string chains = deck.substr(deck.find("* SHORT CHAIN"), deck.find(".control") - deck.find("* SHORT CHAIN"));
  auto alone = [&](const std::string& edge, const std::string& ramp, const std::string& short_end) {
    return body + "VIN in 0 PWL(" + ramp + ")\n\n" + chains + ".control\ntran 2p 6n 0 10p\n" +
           "meas tran path_" + edge + " trig v(in) val=0.6 " + edge + "=1 targ v(out) val=0.6 " + short_end + "=1\n" +
           "meas tran path_long_" + edge + " trig v(in) val=0.6 " + edge + "=1 targ v(out_long) val=0.6 " + edge + "=1\n" +
           "echo probearc path " + edge + " = $&path_" + edge + "\necho probearc path long_" + edge + " = $&path_long_" + edge +
           "\nquit\n.endc\n.end\n";
  };
  // Five of the eight stages invert, so the short chain's output falls as its input rises
  auto rising = run_deck(folder_ / "rise", alone("rise", "0 0 1n 0 1.16667n 1.2", "fall"));
  auto falling = run_deck(folder_ / "fall", alone("fall", "0 1.2 1n 1.2 1.16667n 0", "rise"));

  for (const auto& name : probearc::checks::timed_path_names()) ASSERT_EQ(generated.count(name), 1u) << name;
  EXPECT_NEAR(generated.at("rise"), rising.at("rise"), 0.0005 * rising.at("rise"));
  EXPECT_NEAR(generated.at("long_rise"), rising.at("long_rise"), 0.0005 * rising.at("long_rise"));
  EXPECT_NEAR(generated.at("fall"), falling.at("fall"), 0.0005 * falling.at("fall"));
  EXPECT_NEAR(generated.at("long_fall"), falling.at("long_fall"), 0.0005 * falling.at("long_fall"));

  // The two edges differ by more than the tolerance, so a swap would show.
  EXPECT_GT(std::abs(falling.at("fall") - rising.at("rise")), 0.01 * rising.at("rise"));

  // 2 fF on every net slows every path
  for (const std::string name : {"rise", "fall", "long_rise", "long_fall"})
    EXPECT_GT(generated.at("wire_" + name), 1.01 * generated.at(name)) << name;
}
