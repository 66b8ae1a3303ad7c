#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

#include "checks/design_path.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"

using namespace probearc::checks;
using probearc::Error;

namespace fs = std::filesystem;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::string cases = source + "/tests/cases/design_path/";

std::string read_case(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("missing case " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  const std::size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' is not in the text");
  return text.replace(at, from.size(), to);
}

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
    std::string pattern = (fs::temp_directory_path() / "design_path_XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("mkdtemp failed");
    path = pattern;
  }
  ~TempFolder() { fs::remove_all(path); }
};

// OPENSTA REPORTS
// A path block as report_checks -fields {slew cap input_pins} -digits 6 prints it.
struct Stage {
  std::string instance, cell, input, output;
  bool input_rises, output_rises;
  double delay;
};

std::string row(const char* cap, double slew, double delay, double time, bool rises, const std::string& name) {
  char text[200];
  std::snprintf(text, sizeof text, "%11s %11.6f %11.6f %11.6f %s %s\n", cap, slew, delay, time, rises ? "^" : "v", name.c_str());
  return text;
}

std::string block(const std::string& start, bool start_rises, const std::string& end, const std::vector<Stage>& stages) {
  std::ostringstream out;
  out << "Startpoint: " << start << " (input port)\nEndpoint: " << end << " (output port)\n"
      << "Path Group: unconstrained\nPath Type: max\n\n"
      << "        Cap        Slew       Delay        Time   Description\n"
      << std::string(87, '-') << "\n"
      << "                           0.000000    0.000000 " << (start_rises ? "^" : "v") << " input external delay\n"
      << row("0.003693", 0.0966, 0, 0, start_rises, start + " (in)");
  double time = 0, slew = 0.0966;
  bool edge = start_rises;
  for (const auto& stage : stages) {
    out << row("", slew, 0, time, edge, stage.instance + "/" + stage.input + " (" + stage.cell + ")");
    time += stage.delay;
    slew = 0.05;
    edge = stage.output_rises;
    out << row("0.005144", slew, stage.delay, time, edge, stage.instance + "/" + stage.output + " (" + stage.cell + ")");
  }
  out << row("", slew, 0, time, edge, end + " (out)");
  char arrival[100];
  std::snprintf(arrival, sizeof arrival, "%*s%11.6f   data arrival time\n", 28, "", time);
  out << arrival << std::string(87, '-') << "\n(Path is unconstrained)\n\n\n";
  return out.str();
}

std::string report(const std::string& rise, const std::string& fall) {
  return "probearc slew = 0.0966 load = 0.01\nprobearc paths to rise\n" + rise + "probearc paths to fall\n" + fall +
         "probearc done\n";
}

Stage nand(const std::string& instance, bool input_rises, double delay) {
  return {instance, "sg13g2_nand2_1", "A", "Y", input_rises, !input_rises, delay};
}

// NETLIST AND LIBRARY
const std::map<std::string, CellLogic>& release_logic() {
  static const auto cells = library_logic(source + "/tests/cases/map/release_cells.lib");
  return cells;
}

std::map<std::string, std::vector<std::string>> kit_ports(const PathCircuit& circuit) {
  std::map<std::string, std::vector<std::string>> ports;
  for (const auto& cell : circuit.cells)
    ports[cell.cell] = probearc::netlist::read_cell(probearc::netlist::default_netlist_path(), cell.cell).ports;
  return ports;
}

// a rising at g1 (NAND2 A) and n1 falling at g2 (NOR4 A) to y rising
TimedPath three_gate_path() {
  TimedPath path;
  path.startpoint = "a";
  path.endpoint = "y";
  path.start_rises = true;
  path.end_rises = true;
  path.arrival = 0.2;
  path.stages = {{"g1", "sg13g2_nand2_1", "A", "Y", true, false, 0.05, 0.04, 1},
                 {"g2", "sg13g2_nor4_2", "A", "Y", false, true, 0.15, 0.1, 2}};
  return path;
}

// a rising at u1 and n1 falling at u2 to y rising, two inv_1
TimedPath inverter_path() {
  TimedPath path;
  path.startpoint = "a";
  path.endpoint = "y";
  path.start_rises = true;
  path.end_rises = true;
  path.arrival = 0.06;
  path.stages = {{"u1", "sg13g2_inv_1", "A", "Y", true, false, 0.03, 0.03, 1},
                 {"u2", "sg13g2_inv_1", "A", "Y", false, true, 0.03, 0.03, 2}};
  return path;
}

const std::string inverter_head = "module top (a, c, y);\n  input a, c;\n  output y;\n  wire n1, m1, m2;\n"
                                  "  sg13g2_inv_1 u1 (.A(a), .Y(n1));\n  sg13g2_inv_1 u2 (.A(n1), .Y(y));\n";

const DeckCell& deck_cell(const PathCircuit& circuit, const std::string& instance) {
  for (const auto& cell : circuit.cells)
    if (cell.instance == instance) return cell;
  throw std::runtime_error("no deck cell " + instance);
}

PathDeckSettings deck_settings() {
  PathDeckSettings settings;
  settings.models = "mos_tt.lib";
  settings.netlist = "sg13g2_stdcell.spice";
  settings.slew = 0.0966e-9;
  settings.load = 10e-15;
  settings.window = 1e-9;
  settings.max_step = 1e-12;
  return settings;
}

}  // namespace

// MAPPED NETLIST
TEST(DesignPathNetlist, ReadsTheMappedReleaseDesign) {
  const auto netlist = parse_mapped_netlist(read_case(source + "/tests/cases/map/mapped_release.v"), "mapped_release.v");
  EXPECT_EQ(netlist.module, "map_design");
  EXPECT_EQ(netlist.instances.size(), 8u);
  ASSERT_NE(netlist.instance("_5_"), nullptr);
  EXPECT_EQ(netlist.instance("_5_")->cell, "sg13g2_mux4_1");
  EXPECT_EQ(netlist.instance("_5_")->nets.at("S0"), "select[0]");
  EXPECT_EQ(netlist.instance("_5_")->nets.at("A3"), "data[3]");
  EXPECT_EQ(netlist.port_net("chosen"), "chosen");
  EXPECT_NE(std::find(netlist.inputs.begin(), netlist.inputs.end(), "data[0]"), netlist.inputs.end());
  EXPECT_EQ(netlist.outputs.size(), 8u);
  expect_error([&] { netlist.port_net("nothing"); }, "no port nothing");
}

TEST(DesignPathNetlist, AssignsJoinNetsAndConstantsTieThem) {
  const std::string text =
      "module top (x, y, z);\n"
      "  input [1:0] x;\n  output y;\n  output [1:0] z;\n  wire n;\n  wire [1:0] m;\n"
      "  sg13g2_nand2_1 u (.A(x[1]), .B(1'h1), .Y(n));\n"
      "  sg13g2_inv_1 v (.A(m[0]), .Y());\n"
      "  assign y = n;\n"
      "  assign {z, m} = {x, 2'b10};\n"
      "endmodule\n";
  const auto netlist = parse_mapped_netlist(text, "top.v");
  EXPECT_EQ(netlist.instance("u")->nets.at("B"), "1'b1");
  EXPECT_EQ(netlist.instance("u")->nets.at("Y"), "y");
  EXPECT_EQ(netlist.instance("v")->nets.at("A"), "1'b0");
  EXPECT_EQ(netlist.instance("v")->nets.at("Y"), "");
  EXPECT_EQ(netlist.port_net("z[1]"), netlist.port_net("x[1]"));
  EXPECT_EQ(netlist.port_net("x[1]"), "x[1]");
}

TEST(DesignPathNetlist, GarbledOrEmptyNetlistsFailWithTheirLine) {
  const std::string head = "module top (a, y);\n  input a;\n  output y;\n";
  expect_error([] { parse_mapped_netlist("  \n", "empty.v"); }, "empty.v: the netlist is empty");
  expect_error([&] { parse_mapped_netlist(head + "  sg13g2_inv_1 u (a, y);\nendmodule\n", "top.v"); },
               "top.v:4: connections must be named");
  expect_error([&] { parse_mapped_netlist(head + "  sg13g2_inv_1 u (.A(a), .Y(y));\nendmodule\nmodule other;\nendmodule\n", "top.v"); },
               "top.v:6: a second module");
  expect_error([&] { parse_mapped_netlist(head + "  wire [1:0] w;\n  sg13g2_inv_1 u (.A(w), .Y(y));\nendmodule\n", "top.v"); },
               "top.v:5: pin A of u takes 2 bits");
  expect_error([&] { parse_mapped_netlist(head + "  assign y = 1'b0;\n  assign y = 1'b1;\nendmodule\n", "top.v"); },
               "tied both high and low");
  expect_error([&] { parse_mapped_netlist(head + "  sg13g2_inv_1 u (.A(a), .Y(y))\nendmodule\n", "top.v"); },
               "top.v:5: expected ';'");
  expect_error([&] { parse_mapped_netlist(head + "  reg r;\nendmodule\n", "top.v"); },
               "top.v:4: 'reg' is not part of a mapped netlist");
}

// OPENSTA REPORT
TEST(DesignPathReport, ReadsARealReportOfTheReleaseDesign) {
  const auto paths = parse_path_report(read_case(cases + "map_design_sta.txt"), "map_design_sta.txt");
  EXPECT_DOUBLE_EQ(paths.slew, 0.0966);
  EXPECT_DOUBLE_EQ(paths.load, 0.01);
  ASSERT_EQ(paths.rise.size(), 3u);
  ASSERT_EQ(paths.fall.size(), 3u);
  const TimedPath& first = paths.rise.front();
  EXPECT_EQ(first.startpoint, "select[0]");
  EXPECT_EQ(first.endpoint, "chosen");
  EXPECT_TRUE(first.start_rises);
  EXPECT_TRUE(first.end_rises);
  EXPECT_DOUBLE_EQ(first.arrival, 0.234510);
  ASSERT_EQ(first.stages.size(), 1u);
  EXPECT_EQ(first.stages[0].instance, "_5_");
  EXPECT_EQ(first.stages[0].cell, "sg13g2_mux4_1");
  EXPECT_EQ(first.stages[0].input_pin, "S0");
  EXPECT_EQ(first.stages[0].output_pin, "X");
  EXPECT_DOUBLE_EQ(first.stages[0].delay, 0.234510);
  EXPECT_FALSE(paths.fall.front().end_rises);
}

TEST(DesignPathReport, ReadsTheStagesOfAnEnablePath) {
  const auto paths = parse_path_report(read_case(cases + "enable_path_sta.txt"), "enable_path_sta.txt");
  const TimedPath& first = paths.rise.front();
  ASSERT_EQ(first.stages.size(), 3u);
  EXPECT_EQ(first.stages[2].input_pin, "TE_B");
  EXPECT_FALSE(first.stages[2].input_rises);
  EXPECT_TRUE(first.stages[2].output_rises);
  EXPECT_DOUBLE_EQ(first.stages[1].delay, 0.105926);
  EXPECT_DOUBLE_EQ(first.arrival, 0.258779);
}

TEST(DesignPathReport, EmptyOrGarbledReportsFailNamingTheLine) {
  const std::string real = read_case(cases + "map_design_sta.txt");
  expect_error([] { parse_path_report("", "sta.log"); }, "sta.log: the OpenSTA output is empty");
  expect_error([&] { parse_path_report(replace(real, "0.234510 ^ _5_/X", "0.23x510 ^ _5_/X"), "sta.log"); },
               "sta.log:13: garbled path row");
  expect_error([&] { parse_path_report(replace(real, "Path Type: max", "Path Type: min"), "sta.log"); },
               "sta.log:6: expected 'Path Type: max'");
  expect_error([&] { parse_path_report(replace(real, "probearc done\n", ""), "sta.log"); }, "stops before `probearc done`");
  expect_error([&] { parse_path_report(replace(real, "(Path is unconstrained)", "(Path is unconstrained"), "sta.log"); },
               "sta.log:17: expected '(Path is unconstrained)'");
  expect_error([&] { parse_path_report(replace(real, "probearc paths to rise\n", "probearc paths to rise\nWarning: odd\n"), "sta.log"); },
               "sta.log:3: OpenSTA reported: Warning: odd");
  expect_error([&] { parse_path_report(real + "extra\n", "sta.log"); }, "more after `probearc done`");
  expect_error([&] { parse_path_report(replace(real, "0.000000    0.234510 ^ chosen (out)", "0.000100    0.234510 ^ chosen (out)"), "sta.log"); },
               "sta.log:14: a wire delay");
  expect_error([&] { parse_path_report(replace(real, "0.096600    0.000000    0.000000 ^ select[0] (in)",
                                                "0.174000    0.000000    0.000000 ^ select[0] (in)"), "sta.log"); },
               "sta.log:11: OpenSTA used an input slew of 0.174");
  const std::string none = "probearc slew = 0.0966 load = 0.01\nprobearc paths to rise\nNo paths found.\n"
                           "probearc paths to fall\nNo paths found.\nprobearc done\n";
  expect_error([&] { parse_path_report(none, "sta.log"); }, "sta.log:2: OpenSTA found no path to a rising endpoint");
}

// WORST PATH
TEST(DesignPathPick, UnequalRiseAndFallWorstPathsInBothOrders) {
  const std::string slow_rise = block("a", false, "y", {nand("u1", false, 0.30)});
  const std::string fast_rise = block("b", false, "y", {nand("u2", false, 0.25)});
  const std::string slow_fall = block("b", true, "y", {nand("u2", true, 0.28)});
  const std::string fast_fall = block("a", true, "y", {nand("u1", true, 0.20)});
  for (const bool swapped : {false, true}) {
    const auto paths = parse_path_report(
        report(swapped ? fast_rise + slow_rise : slow_rise + fast_rise, swapped ? slow_fall + fast_fall : fast_fall + slow_fall),
        "sta.log");
    const auto rise = worst_paths(paths.rise, nullptr);
    const auto fall = worst_paths(paths.fall, nullptr);
    ASSERT_EQ(rise.size(), 1u);
    ASSERT_EQ(fall.size(), 1u);
    EXPECT_EQ(paths.rise[rise[0]].startpoint, "a") << swapped;
    EXPECT_DOUBLE_EQ(paths.rise[rise[0]].arrival, 0.30);
    EXPECT_EQ(paths.fall[fall[0]].startpoint, "b") << swapped;
    EXPECT_DOUBLE_EQ(paths.fall[fall[0]].arrival, 0.28);
  }
}

TEST(DesignPathPick, EqualArrivalsKeepEachDistinctPathOnce) {
  // The real report lists select[0] rising once and falling twice at 0.234510 ns
  const auto paths = parse_path_report(read_case(cases + "map_design_sta.txt"), "sta.log");
  const auto rise = worst_paths(paths.rise, nullptr);
  ASSERT_EQ(rise.size(), 2u);
  EXPECT_TRUE(paths.rise[rise[0]].start_rises);
  EXPECT_FALSE(paths.rise[rise[1]].start_rises);

  // A path one unit of the last digit faster is not tied
  const auto close = parse_path_report(report(block("a", false, "y", {nand("u1", false, 0.300000)}) +
                                                  block("b", false, "y", {nand("u2", false, 0.299999)}),
                                              block("a", true, "y", {nand("u1", true, 0.2)})),
                                       "sta.log");
  EXPECT_EQ(worst_paths(close.rise, nullptr).size(), 1u);
}

TEST(DesignPathPick, SlowestSimulatedInBothOrders) {
  EXPECT_EQ(slowest_simulated({0.18, 0.24}), 1u);
  EXPECT_EQ(slowest_simulated({0.24, 0.18}), 0u);
  EXPECT_EQ(slowest_simulated({0.2, 0.2}), 0u);
  expect_error([] { slowest_simulated({}); }, "no simulated path");
}

TEST(DesignPathPick, DisableArcIsPassedOverAndListed) {
  const auto netlist = parse_mapped_netlist(read_case(cases + "enable_path.v"), "enable_path.v");
  const auto& cells = release_logic();
  // TE_B rising disables the driver, which OpenSTA still lists as a rising Z
  const std::string disable = block("b", false, "bus",
                                    {{"_2_", "sg13g2_nand2_1", "B", "Y", false, true, 0.08},
                                     {"_3_", "sg13g2_xnor2_1", "B", "Y", true, true, 0.1},
                                     {"_4_", "sg13g2_ebufn_2", "TE_B", "Z", true, true, 0.2}});
  const std::string enable = block("b", true, "bus",
                                   {{"_2_", "sg13g2_nand2_1", "B", "Y", true, false, 0.08},
                                    {"_3_", "sg13g2_xnor2_1", "B", "Y", false, false, 0.1},
                                    {"_4_", "sg13g2_ebufn_2", "TE_B", "Z", false, true, 0.07}});
  const std::string fall = block("b", true, "bus", {{"_2_", "sg13g2_nand2_1", "B", "Y", true, false, 0.08},
                                                    {"_3_", "sg13g2_xnor2_1", "B", "Y", false, false, 0.1},
                                                    {"_4_", "sg13g2_ebufn_2", "TE_B", "Z", false, false, 0.07}});
  const auto paths = parse_path_report(report(disable + enable, fall), "sta.log");
  std::vector<std::string> skipped;
  const auto reason = [&](const TimedPath& path) { return unsimulated_reason(path, netlist, cells); };
  const auto worst = worst_paths(paths.rise, reason, &skipped);
  ASSERT_EQ(worst.size(), 1u);
  EXPECT_EQ(worst[0], 1u);
  ASSERT_EQ(skipped.size(), 1u);
  EXPECT_NE(skipped[0].find("stage 3 (_4_ sg13g2_ebufn_2 TE_B to Z) is a three-state disable arc"), std::string::npos) << skipped[0];
  expect_error([&] { worst_paths({paths.rise[0]}, reason); }, "every path that OpenSTA listed is passed over");
}

// PATH WRITER
TEST(DesignPathWriter, ThreeGatesHoldTheirSideLevelsAndTheSecondFanOut) {
  const auto netlist = parse_mapped_netlist(read_case(cases + "three_gates.v"), "three_gates.v");
  const auto circuit = build_path_circuit(three_gate_path(), netlist, release_logic(), StateRecords());
  ASSERT_EQ(circuit.nets, (std::vector<std::string>{"a", "n1", "y"}));
  ASSERT_EQ(circuit.cells.size(), 3u);

  const DeckCell& nand2 = circuit.cells[0];
  EXPECT_EQ(nand2.role, DeckRole::stage);
  EXPECT_EQ(nand2.ties, (std::map<std::string, bool>{{"B", true}}));
  EXPECT_EQ(nand2.nets.at("A"), "p0");
  EXPECT_EQ(nand2.nets.at("Y"), "p1");
  const DeckCell& nor4 = circuit.cells[1];
  EXPECT_EQ(nor4.ties, (std::map<std::string, bool>{{"B", false}, {"C", false}, {"D", false}}));
  EXPECT_NE(nor4.tie_source.find("Liberty function"), std::string::npos);

  // The buffer on n1 is a load, enabled so that its output is driven, and left open
  const DeckCell& buffer = circuit.cells[2];
  EXPECT_EQ(buffer.role, DeckRole::load);
  EXPECT_EQ(buffer.instance, "g3");
  EXPECT_EQ(buffer.ties, (std::map<std::string, bool>{{"TE_B", false}}));
  EXPECT_EQ(buffer.nets.at("A"), "p1");
  EXPECT_EQ(buffer.nets.at("Z"), "o1_z");
  EXPECT_EQ(circuit.output_ports, (std::vector<int>{0, 0, 1}));
  EXPECT_TRUE(circuit.held.empty());

  const auto deck = path_deck(circuit, "path_rise_1", read_case(source + "/decks/design_path.sp"), kit_ports(circuit), deck_settings());
  EXPECT_NE(deck.text.find("Xstage1 p1 p0 tie_high vdd vss sg13g2_nand2_1\n"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("Xstage2 p2 p1 tie_low tie_low tie_low vdd vss sg13g2_nor4_2\n"), std::string::npos);
  EXPECT_NE(deck.text.find("Xload1 o1_z p1 tie_low vdd vss sg13g2_ebufn_2\n"), std::string::npos);
  EXPECT_NE(deck.text.find("Cport2 p2 0 1e-14\n"), std::string::npos);
  EXPECT_NE(deck.text.find("VIN p0 0 PWL(0 0 1e-10 0 2.61e-10 1.2)"), std::string::npos);
  EXPECT_NE(deck.text.find("meas tran cross_1 when v(p1)=0.6 fall=1"), std::string::npos);
  EXPECT_NE(deck.text.find("meas tran cross_2 when v(p2)=0.6 rise=1"), std::string::npos);
  EXPECT_EQ(deck.results, (std::vector<std::string>{"arrival_1", "arrival_2", "output_start", "output_end"}));
  EXPECT_DOUBLE_EQ(deck.expected.at("slew"), 0.0966e-9);
}

TEST(DesignPathWriter, ZeroLoadLeavesTheOutputPortToItsCellInputs) {
  const auto netlist = parse_mapped_netlist(read_case(cases + "three_gates.v"), "three_gates.v");
  const auto circuit = build_path_circuit(three_gate_path(), netlist, release_logic(), StateRecords());
  const std::string deck_template = read_case(source + "/decks/design_path.sp");
  auto settings = deck_settings();
  settings.load = 0;
  const auto deck = path_deck(circuit, "path_rise_1", deck_template, kit_ports(circuit), settings);
  EXPECT_EQ(deck.text.find("Cport"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("* y, 1 output port without a load of its own\n"), std::string::npos) << deck.text;
  // The smallest load past zero is written, and a negative one is refused
  settings.load = 1e-18;
  EXPECT_NE(path_deck(circuit, "path_rise_1", deck_template, kit_ports(circuit), settings).text.find("Cport2 p2 0 1e-18\n"),
            std::string::npos);
  settings.load = -1e-18;
  expect_error([&] { path_deck(circuit, "path_rise_1", deck_template, kit_ports(circuit), settings); },
               "needs a load of zero or more");
}

TEST(DesignPathWriter, EnableStageStartsItsNetAtTheOtherRail) {
  const auto netlist = parse_mapped_netlist(read_case(cases + "enable_path.v"), "enable_path.v");
  const auto paths = parse_path_report(read_case(cases + "enable_path_sta.txt"), "sta.log");
  const auto circuit = build_path_circuit(paths.rise.front(), netlist, release_logic(), StateRecords());
  ASSERT_EQ(circuit.cells.size(), 3u);
  EXPECT_TRUE(circuit.cells[2].enable);
  EXPECT_EQ(circuit.cells[2].ties, (std::map<std::string, bool>{{"A", true}}));
  EXPECT_EQ(circuit.held, (std::map<std::size_t, bool>{{3, false}}));
  // b rises through the NAND (A=1), falls through the XNOR, which passes it with A=1
  EXPECT_EQ(circuit.cells[0].ties, (std::map<std::string, bool>{{"A", true}}));
  EXPECT_EQ(circuit.cells[1].ties, (std::map<std::string, bool>{{"A", true}}));
  const auto deck = path_deck(circuit, "path_rise_1", read_case(source + "/decks/design_path.sp"), kit_ports(circuit), deck_settings());
  EXPECT_NE(deck.text.find(".ic v(p3)=0\n"), std::string::npos);
}

TEST(DesignPathWriter, RecordStatesComeFirstAndMustGiveTheEdges) {
  const std::string text =
      "module top (a, b, y);\n  input a, b;\n  output y;\n  sg13g2_xnor2_1 u (.A(a), .B(b), .Y(y));\nendmodule\n";
  const auto netlist = parse_mapped_netlist(text, "top.v");
  const StateRecords records(cases + "records");
  TimedPath path;
  path.startpoint = "a";
  path.endpoint = "y";
  path.start_rises = true;
  path.arrival = 0.1;
  for (const bool falls : {false, true}) {
    path.end_rises = !falls;
    path.stages = {{"u", "sg13g2_xnor2_1", "A", "Y", true, !falls, 0.1, 0.05, 1}};
    const auto circuit = build_path_circuit(path, netlist, release_logic(), records);
    // A rising takes Y rising only with B=1, the record's first state, and falling only with B=0, its second
    EXPECT_EQ(circuit.cells[0].ties.at("B"), !falls);
    EXPECT_NE(circuit.cells[0].tie_source.find(falls ? "state 2 of 2" : "state 1 of 2"), std::string::npos)
        << circuit.cells[0].tie_source;
  }

  TempFolder folder;
  std::ofstream(folder.path / "sg13g2_xnor2_1.json")
      << R"({"pairs": [{"related": "A", "output": "Y", "timing_type": "combinational",
             "arcs": [{"when": "", "rise_states": ["C=1"], "fall_states": ["C=1"]}]}]})";
  expect_error([&] { build_path_circuit(path, netlist, release_logic(), StateRecords(folder.path.string())); },
               "is not over the other inputs of sg13g2_xnor2_1");
  std::ofstream(folder.path / "sg13g2_xnor2_1.json") << "{ garbled";
  expect_error([&] { build_path_circuit(path, netlist, release_logic(), StateRecords(folder.path.string())); },
               "not a characterisation record");
}

TEST(DesignPathWriter, NetsThatCannotBeHeldOrDrivenFail) {
  const auto& cells = release_logic();
  TimedPath path = three_gate_path();
  const std::string head = "module top (a, b, c, d, e, y, w);\n  input a, b, c, d, e;\n  output y, w;\n  wire n1;\n"
                           "  sg13g2_nand2_1 g1 (.A(a), .B(b), .Y(n1));\n";

  // A side input on a path net, which the pick passes over as a reconvergent path
  auto netlist = parse_mapped_netlist(head + "  sg13g2_nor4_2 g2 (.A(n1), .B(n1), .C(d), .D(e), .Y(y));\nendmodule\n", "top.v");
  expect_error([&] { build_path_circuit(path, netlist, cells, StateRecords()); },
               "side input B of g2 (sg13g2_nor4_2) is on the path net n1");
  EXPECT_NE(unsimulated_reason(path, netlist, cells).find("(g2 sg13g2_nor4_2 A to Y) has its side input B on the path net n1"),
            std::string::npos)
      << unsimulated_reason(path, netlist, cells);
  netlist = parse_mapped_netlist(head + "  sg13g2_nor4_2 g2 (.A(n1), .B(a), .C(d), .D(e), .Y(y));\nendmodule\n", "top.v");
  EXPECT_NE(unsimulated_reason(path, netlist, cells).find("has its side input B on the path net a"), std::string::npos);

  // A constant that blocks the arc
  netlist = parse_mapped_netlist(head + "  sg13g2_nor4_2 g2 (.A(n1), .B(1'b1), .C(d), .D(e), .Y(y));\nendmodule\n", "top.v");
  expect_error([&] { build_path_circuit(path, netlist, cells, StateRecords()); }, "no side state takes Y high");

  // A second driver without a high-impedance state, and one that can be disabled
  const std::string nor = "  sg13g2_nor4_2 g2 (.A(n1), .B(c), .C(d), .D(e), .Y(y));\n";
  netlist = parse_mapped_netlist(head + nor + "  sg13g2_inv_1 g4 (.A(c), .Y(n1));\nendmodule\n", "top.v");
  expect_error([&] { build_path_circuit(path, netlist, cells, StateRecords()); }, "has a second driver, g4");
  netlist = parse_mapped_netlist(head + nor + "  sg13g2_ebufn_2 g4 (.A(c), .TE_B(e), .Z(n1));\nendmodule\n", "top.v");
  const auto circuit = build_path_circuit(path, netlist, cells, StateRecords());
  EXPECT_EQ(circuit.cells.back().role, DeckRole::disabled_driver);
  EXPECT_EQ(circuit.cells.back().ties.at("TE_B"), true);

  // A path that the netlist does not hold
  netlist = parse_mapped_netlist(head + "  sg13g2_nor4_2 g2 (.A(c), .B(n1), .C(d), .D(e), .Y(y));\nendmodule\n", "top.v");
  expect_error([&] { build_path_circuit(path, netlist, cells, StateRecords()); }, "pin A is not on net n1");
  path.stages[1].cell = "sg13g2_nor2_1";
  expect_error([&] { build_path_circuit(path, netlist, cells, StateRecords()); }, "the netlist's g2 is a sg13g2_nor4_2");
}

TEST(DesignPathWriter, LoadOfACopyHangsOnTheCopyOutput) {
  const auto netlist = parse_mapped_netlist(inverter_head +
                                                "  sg13g2_inv_1 copy (.A(n1), .Y(m1));\n"
                                                "  sg13g2_inv_1 tap (.A(m1), .Y());\nendmodule\n",
                                            "top.v");
  const auto circuit = build_path_circuit(inverter_path(), netlist, release_logic(), StateRecords());
  ASSERT_EQ(circuit.cells.size(), 4u);
  const DeckCell& copy = circuit.cells[2];
  EXPECT_EQ(copy.instance, "copy");
  EXPECT_EQ(copy.nets.at("A"), "p1");
  EXPECT_EQ(copy.nets.at("Y"), "o1_y");

  const DeckCell& tap = circuit.cells[3];
  EXPECT_EQ(tap.instance, "tap");
  EXPECT_EQ(tap.role, DeckRole::load);
  EXPECT_EQ(tap.nets.at("A"), "o1_y");
  EXPECT_EQ(tap.nets.at("Y"), "o2_y");
  EXPECT_TRUE(tap.ties.empty());
  EXPECT_EQ(tap.on_path, (std::vector<std::string>{"A (m1)"}));
  EXPECT_EQ(tap.tie_source, "every input switching");

  const auto deck = path_deck(circuit, "path_rise_1", read_case(source + "/decks/design_path.sp"), kit_ports(circuit), deck_settings());
  EXPECT_NE(deck.text.find("* copy (sg13g2_inv_1) A (n1)\nXload1 o1_y p1 vdd vss sg13g2_inv_1\n"), std::string::npos) << deck.text;
  EXPECT_NE(deck.text.find("* tap (sg13g2_inv_1) A (m1)\nXload2 o2_y o1_y vdd vss sg13g2_inv_1\n"), std::string::npos) << deck.text;
}

TEST(DesignPathWriter, LoadsOfLoadsArePlacedWhateverTheirOrder) {
  // The second level comes first in the netlist, so it is found on a later pass
  const auto netlist = parse_mapped_netlist(inverter_head +
                                                "  sg13g2_nor4_2 second (.A(c), .B(1'b0), .C(m2), .D(1'b0), .Y());\n"
                                                "  sg13g2_nand2_1 first (.A(m1), .B(1'b1), .Y(m2));\n"
                                                "  sg13g2_inv_1 copy (.A(n1), .Y(m1));\nendmodule\n",
                                            "top.v");
  const auto circuit = build_path_circuit(inverter_path(), netlist, release_logic(), StateRecords());
  ASSERT_EQ(circuit.cells.size(), 5u);
  const DeckCell& copy = deck_cell(circuit, "copy");
  const DeckCell& first = deck_cell(circuit, "first");
  const DeckCell& second = deck_cell(circuit, "second");
  EXPECT_EQ(first.role, DeckRole::load);
  EXPECT_EQ(first.nets.at("A"), copy.nets.at("Y"));
  EXPECT_EQ(first.ties, (std::map<std::string, bool>{{"B", true}}));
  EXPECT_EQ(first.tie_source, "netlist constants");

  // The free input A is tied low, which passes C
  EXPECT_EQ(second.role, DeckRole::load);
  EXPECT_EQ(second.nets.at("C"), first.nets.at("Y"));
  EXPECT_EQ(second.ties, (std::map<std::string, bool>{{"A", false}, {"B", false}, {"D", false}}));
  EXPECT_EQ(second.on_path, (std::vector<std::string>{"C (m2)"}));
  EXPECT_NE(second.tie_source.find("sensitises a switching pin"), std::string::npos) << second.tie_source;
  std::set<std::string> deck_nets;
  for (const auto& cell : circuit.cells) deck_nets.insert(cell.nets.at("Y"));
  EXPECT_EQ(deck_nets.size(), circuit.cells.size());
}

TEST(DesignPathWriter, TwoOffPathOutputsOnOneNetFail) {
  const auto& cells = release_logic();
  auto netlist = parse_mapped_netlist(inverter_head +
                                          "  sg13g2_inv_1 copy1 (.A(n1), .Y(m1));\n"
                                          "  sg13g2_inv_1 copy2 (.A(n1), .Y(m1));\n"
                                          "  sg13g2_inv_1 tap (.A(m1), .Y());\nendmodule\n",
                                      "top.v");
  expect_error([&] { build_path_circuit(inverter_path(), netlist, cells, StateRecords()); },
               "net m1 has two drivers off the path, copy1 (sg13g2_inv_1) pin Y and copy2 (sg13g2_inv_1) pin Y");

  // One level further down
  netlist = parse_mapped_netlist(inverter_head +
                                     "  sg13g2_inv_1 copy (.A(n1), .Y(m1));\n"
                                     "  sg13g2_inv_1 tap1 (.A(m1), .Y(m2));\n"
                                     "  sg13g2_nand2_1 tap2 (.A(m1), .B(1'b1), .Y(m2));\nendmodule\n",
                                 "top.v");
  expect_error([&] { build_path_circuit(inverter_path(), netlist, cells, StateRecords()); },
               "net m2 has two drivers off the path, tap1 (sg13g2_inv_1) pin Y and tap2 (sg13g2_nand2_1) pin Y");

  // A load of a copy that drives a path net is a second driver of it
  netlist = parse_mapped_netlist(inverter_head +
                                     "  sg13g2_inv_1 copy (.A(n1), .Y(m1));\n"
                                     "  sg13g2_inv_1 tap (.A(m1), .Y(n1));\nendmodule\n",
                                 "top.v");
  expect_error([&] { build_path_circuit(inverter_path(), netlist, cells, StateRecords()); },
               "net n1 of the path has a second driver, tap (sg13g2_inv_1) pin Y");
}

TEST(DesignPathWriter, CellsThatNothingPlacedDrivesStayOut) {
  // spare hangs on an input port and its load on spare, and buf_1 is not in the library
  const auto netlist = parse_mapped_netlist(inverter_head +
                                                "  sg13g2_inv_1 copy (.A(n1), .Y());\n"
                                                "  sg13g2_inv_1 spare (.A(c), .Y(m1));\n"
                                                "  sg13g2_inv_1 spare_load (.A(m1), .Y(m2));\n"
                                                "  sg13g2_buf_1 other (.A(m2), .X());\nendmodule\n",
                                            "top.v");
  const auto circuit = build_path_circuit(inverter_path(), netlist, release_logic(), StateRecords());
  std::vector<std::string> placed;
  for (const auto& cell : circuit.cells) placed.push_back(cell.instance);
  EXPECT_EQ(placed, (std::vector<std::string>{"u1", "u2", "copy"}));
}

// VERDICT
TEST(DesignPathVerdict, ErrorsJustInsideAndJustPastTenPercent) {
  EXPECT_TRUE(judge_design_path(1.099, 1.0).pass);
  EXPECT_FALSE(judge_design_path(1.101, 1.0).pass);
  EXPECT_TRUE(judge_design_path(0.901, 1.0).pass);
  EXPECT_FALSE(judge_design_path(0.899, 1.0).pass);
  EXPECT_NEAR(judge_design_path(1.099, 1.0).error, 0.099, 1e-12);
  expect_error([] { judge_design_path(0.2, 0.0); }, "ngspice path delay");
  expect_error([] { judge_design_path(-0.2, 0.1); }, "OpenSTA path delay");
}

// WHOLE COMMAND
// OpenSTA and ngspice on three cells, a few seconds
TEST(DesignPathCommand, InverterAndNandPathsAgree) {
  TempFolder folder;
  DesignPathSetup setup;
  setup.tcl = source + "/sta/design_path.tcl";
  setup.deck_template = source + "/decks/design_path.sp";
  setup.folder = (folder.path / "run").string();
  setup.netlist = probearc::netlist::default_netlist_path();
  const std::string report = (folder.path / "design_path.md").string();
  EXPECT_EQ(design_path(setup, cases + "inv_nand2.lib", cases + "inv_nand2.v", report), 0);
  const std::string text = read_case(report);
  EXPECT_NE(text.find("| rise | a v to y ^ | 3 |"), std::string::npos) << text;
  EXPECT_NE(text.find("| fall | a ^ to y v | 3 |"), std::string::npos) << text;
  EXPECT_NE(text.find("Both paths pass."), std::string::npos);
  EXPECT_NE(text.find("| u4 | sg13g2_nand2_1 | load | B (n1) | A=1 |"), std::string::npos);
  EXPECT_TRUE(fs::exists(folder.path / "run" / "spice" / "worker0" / "mos_tt.lib"));
}

TEST(DesignPathCommand, MissingToolOrGarbledNetlistFailsAndSaysSo) {
  TempFolder folder;
  DesignPathSetup setup;
  setup.tcl = source + "/sta/design_path.tcl";
  setup.deck_template = source + "/decks/design_path.sp";
  setup.folder = (folder.path / "run").string();
  setup.netlist = probearc::netlist::default_netlist_path();
  const std::string report = (folder.path / "design_path.md").string();

  setup.sta = "/nonexistent/sta";
  expect_error([&] { design_path(setup, cases + "inv_nand2.lib", cases + "inv_nand2.v", report); }, "could not be run");
  EXPECT_NE(read_case(report).find("The check could not run, so it fails"), std::string::npos);

  setup.sta = "sta";
  const std::string garbled = (folder.path / "garbled.v").string();
  std::ofstream(garbled) << replace(read_case(cases + "inv_nand2.v"), ".A(a),", "a,");
  expect_error([&] { design_path(setup, cases + "inv_nand2.lib", garbled, report); }, "garbled.v:7: connections must be named");
  EXPECT_NE(read_case(report).find("The check could not run, so it fails"), std::string::npos);
}
