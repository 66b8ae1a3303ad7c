#include <gtest/gtest.h>

#include "common/pdk.hpp"

#include <algorithm>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "netlist/netlist.hpp"

namespace probearc::netlist {
namespace {

// HELPERS

std::string case_path(const std::string& name) {
  return std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/netlist/" + name;
}

std::string kit_dir() {
  return probearc::pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell";
}

std::string kit_spice() { return kit_dir() + "/spice/sg13g2_stdcell.spice"; }
std::string kit_cdl() { return kit_dir() + "/cdl/sg13g2_stdcell.cdl"; }

std::string slurp(const std::string& path) {
  std::ifstream stream(path, std::ios::binary);
  EXPECT_TRUE(stream) << "cannot open " << path;
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  return buffer.str();
}

std::vector<std::string> lines_of(const std::string& path) {
  std::istringstream stream(slurp(path));
  std::vector<std::string> lines;
  for (std::string line; std::getline(stream, line);) lines.push_back(line);
  return lines;
}

// First line at or after `from` that holds `needle`, counted from 1.
int line_of(const std::string& path, const std::string& needle, int from = 1) {
  auto lines = lines_of(path);
  for (int i = std::max(from, 1); i <= static_cast<int>(lines.size()); ++i)
    if (lines[i - 1].find(needle) != std::string::npos) return i;
  ADD_FAILURE() << "'" << needle << "' not in " << path;
  return -1;
}

int line_in_cell(const std::string& path, const std::string& cell, const std::string& needle) {
  auto lines = lines_of(path);
  for (int i = 1; i <= static_cast<int>(lines.size()); ++i) {
    const std::string& line = lines[i - 1];
    if (line.rfind(".subckt " + cell + " ", 0) == 0 || line.rfind(".SUBCKT " + cell + " ", 0) == 0)
      return line_of(path, needle, i);
  }
  ADD_FAILURE() << "no subcircuit " << cell << " in " << path;
  return -1;
}

// Line 0 is an error of the whole file, whose message names the file alone
void expect_error(const std::function<void()>& action, const std::string& file, int line,
                  const std::string& fragment) {
  try {
    action();
    ADD_FAILURE() << "no error, expected " << file << ":" << line << " " << fragment;
  } catch (const Error& error) {
    std::string what = error.what();
    EXPECT_EQ(error.file(), file) << what;
    EXPECT_EQ(error.line(), line) << what;
    std::string where = line > 0 ? file + ":" + std::to_string(line) + ": " : file + ": ";
    EXPECT_EQ(what.rfind(where, 0), 0u) << what;
    EXPECT_NE(what.find(fragment), std::string::npos) << what;
  }
}

void expect_cell_error(const std::string& name, const std::string& cell, int line,
                       const std::string& fragment) {
  std::string path = case_path(name);
  expect_error([&] { read_cell(path, cell); }, path, line, fragment);
}

const Device& find_device(const Cell& cell, const std::string& name) {
  for (const auto& device : cell.devices)
    if (device.name == name) return device;
  throw std::runtime_error("no device " + name + " in " + cell.name);
}

std::vector<std::string> device_names(const Cell& cell) {
  std::vector<std::string> names;
  for (const auto& device : cell.devices) names.push_back(device.name);
  return names;
}

// VALUES

TEST(ParseValue, EverySuffixInBothCases) {
  const std::vector<std::pair<std::string, double>> suffixes = {
      {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3},
      {"k", 1e3},   {"meg", 1e6}, {"g", 1e9},  {"t", 1e12}};
  for (const auto& [suffix, scale] : suffixes) {
    std::string upper = suffix;
    std::transform(upper.begin(), upper.end(), upper.begin(), ::toupper);
    EXPECT_DOUBLE_EQ(parse_value("3" + suffix), 3 * scale) << suffix;
    EXPECT_DOUBLE_EQ(parse_value("3" + upper), 3 * scale) << upper;
  }
  EXPECT_DOUBLE_EQ(parse_value("2Meg"), 2e6);
}

TEST(ParseValue, CapitalMIsMilli) {
  EXPECT_DOUBLE_EQ(parse_value("1M"), 1e-3);
  EXPECT_DOUBLE_EQ(parse_value("1MEG"), 1e6);
}

TEST(ParseValue, KitSpellings) {
  EXPECT_EQ(parse_value("130.00n"), 130e-9);
  EXPECT_EQ(parse_value("640.00n"), 640e-9);
  EXPECT_EQ(parse_value("1.000u"), 1e-6);
  EXPECT_EQ(parse_value("1.12u"), 1.12e-6);
  EXPECT_EQ(parse_value("2.176e-13"), 2.176e-13);
  EXPECT_EQ(parse_value("1.96e-06"), 1.96e-6);
  EXPECT_EQ(parse_value("1"), 1.0);
}

TEST(ParseValue, SignsPointsAndExponentWithSuffix) {
  EXPECT_DOUBLE_EQ(parse_value("-130.00n"), -130e-9);
  EXPECT_DOUBLE_EQ(parse_value("+5"), 5.0);
  EXPECT_DOUBLE_EQ(parse_value(".5u"), 0.5e-6);
  EXPECT_DOUBLE_EQ(parse_value("5."), 5.0);
  EXPECT_DOUBLE_EQ(parse_value("1e-3n"), 1e-12);
  EXPECT_DOUBLE_EQ(parse_value("1E+3"), 1e3);
  EXPECT_EQ(parse_value("0"), 0.0);
}

TEST(ParseValue, GarbageThrows) {
  for (const char* token :
       {"", " ", "abc", "n", "u1", "1x", "1.2.3", "1e", "1e+", "e5", "--1", "+-1", ".", "-",
        "1megx", "1me", "1 n", " 1", "1uF", "1mil", "nan", "inf", "1e999", "1e1000000", "0x10",
        "1,5", "{2*320n}", "'1u'"}) {
    EXPECT_THROW(parse_value(token), Error) << "'" << token << "'";
  }
}

TEST(ParseValue, MessageQuotesTheToken) {
  try {
    parse_value("1.000x");
    FAIL();
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("'1.000x'"), std::string::npos);
  }
}

// FORMAT

TEST(DetectFormat, KitFiles) {
  EXPECT_EQ(detect_format(slurp(kit_spice())), Format::Spice);
  EXPECT_EQ(detect_format(slurp(kit_cdl())), Format::Cdl);
}

TEST(DetectFormat, MDevicesAloneMeanCdl) {
  EXPECT_EQ(detect_format(slurp(case_path("m_only.cdl"))), Format::Cdl);
  EXPECT_EQ(read_cell(case_path("m_only.cdl"), "inv_m").format, Format::Cdl);
}

TEST(DetectFormat, PininfoWithXTransistorsFails) {
  std::string path = case_path("mixed_format.sp");
  expect_error([&] { detect_format(slurp(path), path); }, path, line_of(path, "XN0 Y A"),
               "PININFO on line " + std::to_string(line_of(path, "*.PININFO")));
  expect_error([&] { read_cell(path, "inv_mixed"); }, path, line_of(path, "XN0 Y A"), "CDL");
}

TEST(DetectFormat, MAndXTransistorsTogetherFail) {
  std::string path = case_path("m_devices_in_spice.sp");
  expect_error([&] { read_cell(path, "inv_x"); }, path, line_of(path, "XN0 Y A"),
               "M device on line " + std::to_string(line_of(path, "MN0 Y A")));
}

TEST(DetectFormat, NoTransistorsFails) {
  std::string path = case_path("no_transistors.sp");
  expect_error([&] { detect_format(slurp(path), path); }, path, 0, "neither CDL nor SPICE");
  expect_error([&] { read_cell(path, "fill_1"); }, path, 0, "neither CDL nor SPICE");
  EXPECT_THROW(detect_format(""), Error);
}

// KIT CELLS

struct KitCell {
  std::string name;
  std::size_t devices;
  std::vector<std::string> ports;
  std::vector<std::string> outputs;
};

const std::vector<KitCell>& first_cells() {
  static const std::vector<KitCell> cells = {
      {"sg13g2_ebufn_2", 8, {"Z", "A", "TE_B", "VDD", "VSS"}, {"Z"}},
      {"sg13g2_einvn_8", 6, {"Z", "A", "TE_B", "VDD", "VSS"}, {"Z"}},
      {"sg13g2_mux4_1", 26, {"X", "A0", "A1", "A2", "A3", "S0", "S1", "VDD", "VSS"}, {"X"}},
      {"sg13g2_a221oi_1", 10, {"Y", "A1", "A2", "B1", "B2", "C1", "VDD", "VSS"}, {"Y"}},
      {"sg13g2_xnor2_1", 10, {"Y", "A", "B", "VDD", "VSS"}, {"Y"}},
      {"sg13g2_nor4_2", 8, {"Y", "A", "B", "C", "D", "VDD", "VSS"}, {"Y"}},
  };
  return cells;
}

// Same devices by name without the X or M letter, in any order.
void expect_same_devices(const Cell& spice, const Cell& cdl) {
  ASSERT_EQ(spice.devices.size(), cdl.devices.size()) << spice.name;
  auto by_name = [](const Cell& cell, char letter) {
    std::map<std::string, Device> devices;
    for (const auto& device : cell.devices) {
      EXPECT_EQ(device.name[0], letter) << device.name;
      devices.emplace(device.name.substr(1), device);
    }
    return devices;
  };
  auto spice_devices = by_name(spice, 'X');
  auto cdl_devices = by_name(cdl, 'M');
  ASSERT_EQ(spice_devices.size(), spice.devices.size()) << "device names repeat in " << spice.name;
  for (const auto& [name, a] : spice_devices) {
    auto found = cdl_devices.find(name);
    ASSERT_NE(found, cdl_devices.end()) << spice.name << " " << name;
    const Device& b = found->second;
    EXPECT_EQ(a.polarity, b.polarity) << spice.name << " " << name;
    EXPECT_EQ(a.model, b.model) << spice.name << " " << name;
    EXPECT_EQ(a.drain, b.drain) << spice.name << " " << name;
    EXPECT_EQ(a.gate, b.gate) << spice.name << " " << name;
    EXPECT_EQ(a.source, b.source) << spice.name << " " << name;
    EXPECT_EQ(a.bulk, b.bulk) << spice.name << " " << name;
    EXPECT_EQ(a.w, b.w) << spice.name << " " << name;
    EXPECT_EQ(a.l, b.l) << spice.name << " " << name;
    EXPECT_EQ(a.ng, b.ng) << spice.name << " " << name;
    EXPECT_EQ(a.m, b.m) << spice.name << " " << name;
  }
}

TEST(KitCells, SpiceAndCdlAgreeOnTheFirstSix) {
  for (const auto& expected : first_cells()) {
    Cell spice = read_cell(kit_spice(), expected.name);
    Cell cdl = read_cell(kit_cdl(), expected.name);
    EXPECT_EQ(spice.format, Format::Spice);
    EXPECT_EQ(cdl.format, Format::Cdl);
    EXPECT_EQ(spice.ports, expected.ports) << expected.name;
    EXPECT_EQ(cdl.ports, expected.ports) << expected.name;
    EXPECT_EQ(spice.devices.size(), expected.devices) << expected.name;
    expect_same_devices(spice, cdl);
  }
}

TEST(KitCells, DirectionsOfTheFirstSix) {
  for (const auto& expected : first_cells()) {
    for (const auto& path : {kit_spice(), kit_cdl()}) {
      auto directions = port_directions(read_cell(path, expected.name));
      ASSERT_EQ(directions.size(), expected.ports.size()) << expected.name;
      for (const auto& port : expected.ports) {
        Direction want = Direction::Input;
        if (port == "VDD") want = Direction::Supply;
        if (port == "VSS") want = Direction::Ground;
        if (std::count(expected.outputs.begin(), expected.outputs.end(), port))
          want = Direction::Output;
        EXPECT_EQ(directions.at(port), want)
            << expected.name << " " << port << " is " << to_string(directions.at(port));
      }
    }
  }
}

TEST(KitCells, Ebufn2DeviceInDetail) {
  std::string path = kit_spice();
  Cell cell = read_cell(path, "sg13g2_ebufn_2");
  EXPECT_EQ(cell.name, "sg13g2_ebufn_2");
  EXPECT_EQ(cell.file, path);
  EXPECT_EQ(cell.line, line_of(path, ".subckt sg13g2_ebufn_2 "));

  const Device& device = find_device(cell, "XN3");
  EXPECT_EQ(device.polarity, Polarity::N);
  EXPECT_EQ(device.model, "sg13_lv_nmos");
  EXPECT_EQ(device.drain, "net4");
  EXPECT_EQ(device.gate, "net3");
  EXPECT_EQ(device.source, "VSS");
  EXPECT_EQ(device.bulk, "VSS");
  EXPECT_EQ(device.w, 1.48e-6);
  EXPECT_EQ(device.l, 130e-9);
  EXPECT_EQ(device.ng, 2);
  EXPECT_EQ(device.m, 1.0);
  EXPECT_EQ(device.file, path);
  EXPECT_EQ(device.line, line_in_cell(path, "sg13g2_ebufn_2", "XN3 net4 net3"));

  const Device& pull_up = find_device(cell, "XP3");
  EXPECT_EQ(pull_up.polarity, Polarity::P);
  EXPECT_EQ(pull_up.model, "sg13_lv_pmos");
  EXPECT_EQ(pull_up.drain, "Z");
  EXPECT_EQ(pull_up.w, 2.24e-6);
}

TEST(KitCells, EveryCellAgreesAndMatchesPininfo) {
  auto names = list_cells(kit_spice());
  EXPECT_EQ(names, list_cells(kit_cdl()));
  ASSERT_GE(names.size(), 80u);
  EXPECT_EQ(names.front(), "sg13g2_a21o_1");

  // The pin annotation is only read here, as an independent opinion.
  std::map<std::string, std::map<std::string, char>> pininfo;
  std::string cell;
  for (const auto& line : lines_of(kit_cdl())) {
    if (line.rfind(".SUBCKT ", 0) == 0) cell = line.substr(8, line.find(' ', 8) - 8);
    if (line.rfind("*.PININFO ", 0) != 0) continue;
    std::istringstream words(line.substr(10));
    for (std::string word; words >> word;) {
      auto colon = word.find(':');
      pininfo[cell][word.substr(0, colon)] = word.at(colon + 1);
    }
  }

  int checked = 0;
  for (const auto& name : names) {
    if (name == "sg13g2_antennanp") continue;
    Cell spice = read_cell(kit_spice(), name);
    Cell cdl = read_cell(kit_cdl(), name);
    EXPECT_EQ(spice.ports, cdl.ports) << name;
    expect_same_devices(spice, cdl);

    // A bidirectional pin other than a rail is the bus keeper's (sighold SH),
    // which drives its own pin, so connectivity calls it an output.
    auto directions = port_directions(spice);
    for (const auto& [port, kind] : pininfo.at(name)) {
      Direction want = kind == 'I' ? Direction::Input : Direction::Output;
      if (port == "VDD") want = Direction::Supply;
      if (port == "VSS") want = Direction::Ground;
      EXPECT_EQ(directions.at(port), want) << name << " " << port << " " << kind;
    }
    ++checked;
  }
  EXPECT_EQ(checked, static_cast<int>(names.size()) - 1);
}

TEST(KitCells, AntennaDiodeIsRefused) {
  expect_error([] { read_cell(kit_spice(), "sg13g2_antennanp"); }, kit_spice(),
               line_of(kit_spice(), "XD1 VSS A dantenna"), "dantenna");
  expect_error([] { read_cell(kit_cdl(), "sg13g2_antennanp"); }, kit_cdl(),
               line_of(kit_cdl(), "DD1 VSS A dantenna"), "dantenna");
}

// No line of the file is at fault, so the message names the file alone
TEST(KitCells, MissingCellNamesFileAndCellWithoutLine) {
  expect_error([] { read_cell(kit_spice(), "sg13g2_missing_1"); }, kit_spice(), 0,
               "cell sg13g2_missing_1 is not in the file; nearest: ");
  expect_error([] { read_cell(kit_spice(), "sg13g2_nan2_2"); }, kit_spice(), 0,
               "cell sg13g2_nan2_2 is not in the file; nearest: sg13g2_nand2_2, ");
}

TEST(KitCells, FillCellHasNoDevices) {
  Cell cell = read_cell(kit_spice(), "sg13g2_fill_1");
  EXPECT_TRUE(cell.devices.empty());
  auto directions = port_directions(cell);
  EXPECT_EQ(directions.at("VDD"), Direction::Supply);
  EXPECT_EQ(directions.at("VSS"), Direction::Ground);
}

// GARBLED CARDS

TEST(Garbled, CleanCellBesideBadOnesReads) {
  Cell cell = read_cell(case_path("garbled.sp"), "inv_ok");
  EXPECT_EQ(cell.devices.size(), 2u);
  EXPECT_EQ(read_cell(case_path("unknown_model.sp"), "inv_ok").devices.size(), 2u);
}

TEST(Garbled, NodeCount) {
  std::string file = "garbled.sp";
  expect_cell_error(file, "too_few_nodes",
                    line_in_cell(case_path(file), "too_few_nodes", "XN0"), "3 nodes");
  expect_cell_error(file, "too_many_nodes",
                    line_in_cell(case_path(file), "too_many_nodes", "XP0"), "5 nodes");
}

TEST(Garbled, ParameterWithoutValue) {
  std::string file = "garbled.sp";
  expect_cell_error(file, "empty_value", line_in_cell(case_path(file), "empty_value", "XN0"),
                    "parameter w has no value");
  expect_cell_error(file, "bare_parameter",
                    line_in_cell(case_path(file), "bare_parameter", "XN0"),
                    "parameter ng has no value");
}

TEST(Garbled, UnparsableValue) {
  std::string file = "garbled.sp";
  expect_cell_error(file, "bad_value", line_in_cell(case_path(file), "bad_value", "XP0"),
                    "'1.000x'");
  expect_cell_error(file, "bad_side_value",
                    line_in_cell(case_path(file), "bad_side_value", "XN0"), "parameter ad");
  expect_cell_error(file, "expression_value",
                    line_in_cell(case_path(file), "expression_value", "XN0"), "{2*320n}");
}

TEST(Garbled, ValueOnContinuationLineNamesThatLine) {
  std::string file = "garbled.sp";
  expect_cell_error(file, "continued_bad_value",
                    line_in_cell(case_path(file), "continued_bad_value", "+ l=130.00nn"),
                    "'130.00nn'");
}

TEST(Garbled, MissingOrRepeatedParameters) {
  std::string file = "garbled.sp";
  expect_cell_error(file, "no_length", line_in_cell(case_path(file), "no_length", "XN0"),
                    "XN0 has no l");
  expect_cell_error(file, "width_given_twice",
                    line_in_cell(case_path(file), "width_given_twice", "XN0"), "w given twice");
}

TEST(Garbled, RepeatedDeviceAndControlCard) {
  std::string file = "garbled.sp";
  expect_cell_error(file, "device_twice",
                    line_in_cell(case_path(file), "device_twice", "XN0 Y A VDD"),
                    "XN0 appears twice");
  expect_cell_error(file, "control_card",
                    line_in_cell(case_path(file), "control_card", ".param"), ".param");
}

TEST(Garbled, UnknownModels) {
  std::string file = "unknown_model.sp";
  expect_cell_error(file, "antenna_like", line_in_cell(case_path(file), "antenna_like", "XD1"),
                    "dantenna");
  expect_cell_error(file, "resistor_card", line_in_cell(case_path(file), "resistor_card", "R0"),
                    "R0");
  expect_cell_error(file, "high_voltage_device",
                    line_in_cell(case_path(file), "high_voltage_device", "XN0"), "sg13_hv_nmos");
}

// LIMITS

TEST(Limits, SmallestLegalValuesRead) {
  Cell one = read_cell(case_path("limits.sp"), "ng_one");
  EXPECT_EQ(one.devices.at(0).ng, 1);
  Cell small = read_cell(case_path("limits.sp"), "smallest_device");
  EXPECT_EQ(small.devices.at(0).w, 1e-15);
  EXPECT_EQ(small.devices.at(0).m, 1e-15);
}

TEST(Limits, JustPastEachLimitFails) {
  std::string file = "limits.sp";
  std::string path = case_path(file);
  expect_cell_error(file, "ng_zero", line_in_cell(path, "ng_zero", "XN0"), "ng must be positive");
  expect_cell_error(file, "ng_fraction", line_in_cell(path, "ng_fraction", "XN0"),
                    "whole number");
  expect_cell_error(file, "width_zero", line_in_cell(path, "width_zero", "XN0"),
                    "w must be positive");
  expect_cell_error(file, "length_negative", line_in_cell(path, "length_negative", "XN0"),
                    "l must be positive");
  expect_cell_error(file, "multiplier_zero", line_in_cell(path, "multiplier_zero", "XN0"),
                    "m must be positive");
}

// FILE STRUCTURE

TEST(Structure, MissingEndsBeforeNextSubckt) {
  std::string path = case_path("missing_ends.sp");
  int line = line_of(path, ".subckt buf_open");
  std::string fragment = "buf_open has no .ends before the .subckt on line " +
                         std::to_string(line_of(path, ".subckt inv_ok"));
  expect_error([&] { read_cell(path, "buf_open"); }, path, line, fragment);
  expect_error([&] { read_cell(path, "inv_ok"); }, path, line, fragment);
  expect_error([&] { list_cells(path); }, path, line, fragment);
}

TEST(Structure, MissingEndsAtEndOfFile) {
  std::string path = case_path("missing_ends_at_end.sp");
  expect_error([&] { read_cell(path, "inv_ok"); }, path, line_of(path, ".subckt inv_open"),
               "inv_open has no .ends");
}

TEST(Structure, EndsNamesAnotherCell) {
  std::string path = case_path("ends_mismatch.sp");
  expect_error([&] { read_cell(path, "inv_a"); }, path, line_of(path, ".ends inv_b"),
               "closes subcircuit inv_a");
}

TEST(Structure, DuplicatedPort) {
  std::string path = case_path("duplicate_port.sp");
  expect_error([&] { read_cell(path, "nand_twice"); }, path, line_of(path, ".subckt nand_twice"),
               "port A appears twice");
  expect_error([&] { read_cell(path, "rail_twice"); }, path, line_of(path, ".subckt rail_twice"),
               "port vdd appears twice");
}

TEST(Structure, DuplicatedCell) {
  std::string path = case_path("duplicate_cell.sp");
  expect_error([&] { read_cell(path, "inv_a"); }, path, line_of(path, ".SUBCKT INV_A"),
               "first on line " + std::to_string(line_of(path, ".subckt inv_a")));
}

TEST(Structure, ContinuationWithNothingAbove) {
  std::string path = case_path("stray_continuation.sp");
  expect_error([&] { read_cell(path, "inv_ok"); }, path, line_of(path, "+ w="),
               "continuation line");
}

// A cell that the file lacks is no line's fault: the message names the file
// and the nearest cells, and no line
TEST(Structure, CellNotInFile) {
  expect_error([&] { read_cell(case_path("garbled.sp"), "nand9"); }, case_path("garbled.sp"), 0,
               "cell nand9 is not in the file; nearest: ");
  std::string path = case_path("two_level.sp");
  expect_error([&] { read_cell(path, "inw"); }, path, 0, "cell inw is not in the file; nearest: inv, top, buf2");
  try {
    read_cell(path, "inw");
  } catch (const Error& error) {
    EXPECT_EQ(std::string(error.what()), path + ": cell inw is not in the file; nearest: inv, top, buf2");
  }
}

TEST(Structure, CheckCellsNamesEveryMissingCell) {
  std::string path = case_path("two_level.sp");
  EXPECT_NO_THROW(check_cells(path, {"top", "INV", "buf2"}));
  expect_error([&] { check_cells(path, {"top", "bfu2", "inw", "bfu2"}); }, path, 0,
               "2 cells are not in the file:\n  bfu2; nearest: buf2, inv, top\n  inw; nearest: inv, top, buf2");
  expect_error([&] { check_cells(path, {"inw", "top"}); }, path, 0, "cell inw is not in the file; nearest: inv, ");
  expect_error([&] { check_cells(case_path("no_such_file.sp"), {"inv"}); }, case_path("no_such_file.sp"), 0,
               "no such netlist file");
}

// A name nearer by one edit comes first whichever order the names are in
TEST(NearestNames, NearerNameFirstInEitherOrder) {
  EXPECT_EQ(nearest_names("sg13g2_nan2_2", {"sg13g2_nor2_1", "sg13g2_nand2_2"}, 1),
            (std::vector<std::string>{"sg13g2_nand2_2"}));
  EXPECT_EQ(nearest_names("sg13g2_nan2_2", {"sg13g2_nand2_2", "sg13g2_nor2_1"}, 1),
            (std::vector<std::string>{"sg13g2_nand2_2"}));
  EXPECT_EQ(nearest_names("abcd", {"xbcd", "xycd", "abcd"}), (std::vector<std::string>{"abcd", "xbcd", "xycd"}));
  EXPECT_EQ(nearest_names("abcd", {"xycd", "abcd", "xbcd"}), (std::vector<std::string>{"abcd", "xbcd", "xycd"}));
  // Case is ignored, as in the cell lookup, and equal distances sort by name
  EXPECT_EQ(nearest_names("INV", {"inx", "inv", "imv"}, 2), (std::vector<std::string>{"inv", "imv"}));
  EXPECT_EQ(nearest_names("a", {"bb", "b"}, 5), (std::vector<std::string>{"b", "bb"}));
  EXPECT_TRUE(nearest_names("a", {}).empty());
}

TEST(Structure, UnreadableOrEmptyFile) {
  std::string path = case_path("no_such_file.sp");
  expect_error([&] { read_cell(path, "inv_ok"); }, path, 0, "no such netlist file");
  expect_error([&] { list_cells(path); }, path, 0, "no such netlist file");
  expect_error([&] { list_cells(case_path("")); }, case_path(""), 0, "is a folder");
  expect_error([&] { list_cells(case_path("empty.sp")); }, case_path("empty.sp"), 0,
               "no .subckt");
}

TEST(Structure, ListCellsInFileOrder) {
  EXPECT_EQ(list_cells(case_path("two_level.sp")),
            (std::vector<std::string>{"top", "buf2", "inv", "wrong_port_count",
                                      "instance_parameter", "ground_node", "top_of_ground"}));
}

// CONTINUATION AND CASE

TEST(Continuation, JoinedCardsCommentsAndCase) {
  std::string path = case_path("continuation.sp");
  Cell cell = read_cell(path, "nand2_cont");
  EXPECT_EQ(cell.name, "Nand2_Cont");
  EXPECT_EQ(cell.format, Format::Spice);
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"Y", "A", "B", "VDD", "VSS"}));
  ASSERT_EQ(device_names(cell), (std::vector<std::string>{"XN0", "XN1", "XP0", "XP1"}));

  const Device& joined = find_device(cell, "XN0");
  EXPECT_EQ(joined.model, "sg13_lv_nmos");
  EXPECT_EQ(joined.polarity, Polarity::N);
  EXPECT_EQ(joined.drain, "Y");
  EXPECT_EQ(joined.gate, "A");
  EXPECT_EQ(joined.source, "net1");
  EXPECT_EQ(joined.bulk, "VSS");
  EXPECT_EQ(joined.w, 640e-9);
  EXPECT_EQ(joined.l, 130e-9);
  EXPECT_EQ(joined.ng, 2);
  EXPECT_EQ(joined.m, 1.0);
  EXPECT_EQ(joined.line, line_of(path, "XN0 Y A net1 VSS"));

  EXPECT_EQ(find_device(cell, "XN1").source, "VSS");
  EXPECT_EQ(find_device(cell, "XP0").w, 1e-6);
  EXPECT_EQ(find_device(cell, "XP0").l, 130e-9);
  EXPECT_EQ(find_device(cell, "XP1").drain, "Y");

  auto directions = port_directions(cell);
  EXPECT_EQ(directions.at("Y"), Direction::Output);
  EXPECT_EQ(directions.at("A"), Direction::Input);
  EXPECT_EQ(directions.at("B"), Direction::Input);
}

TEST(Continuation, CarriageReturns) {
  Cell cell = read_cell(case_path("crlf.sp"), "crlf_inv");
  EXPECT_EQ(cell.ports.back(), "VSS");
  EXPECT_EQ(find_device(cell, "XN0").bulk, "VSS");
  EXPECT_EQ(find_device(cell, "XN0").l, 130e-9);
  EXPECT_EQ(find_device(cell, "XP0").m, 1.0);
}

TEST(Continuation, ParseCellFromText) {
  std::string text = slurp(case_path("continuation.sp"));
  Cell cell = parse_cell(text, "inline", "Nand2_Cont");
  EXPECT_EQ(cell.file, "inline");
  EXPECT_EQ(cell.devices.at(0).file, "inline");
  expect_error([&] { parse_cell(text, "inline", "nor2"); }, "inline", 0, "cell nor2 is not in the file");
}

// FLATTENING

TEST(Flatten, TwoLevels) {
  std::string path = case_path("two_level.sp");
  Cell cell = read_cell(path, "top");
  EXPECT_EQ(cell.ports, (std::vector<std::string>{"Z", "A", "B", "VDD", "VSS"}));
  ASSERT_EQ(device_names(cell),
            (std::vector<std::string>{"XB0/X1/XN0", "XB0/X1/XP0", "XB0/X2/XN0", "XB0/X2/XP0",
                                      "XI0/XN0", "XI0/XP0", "XN9"}));

  const Device& inner = find_device(cell, "XB0/X1/XN0");
  EXPECT_EQ(inner.drain, "XB0/net3");
  EXPECT_EQ(inner.gate, "A");
  EXPECT_EQ(inner.source, "VSS");
  EXPECT_EQ(inner.bulk, "VSS");
  EXPECT_EQ(inner.line, line_in_cell(path, "inv", "XN0 Y A"));
  EXPECT_EQ(inner.file, path);

  const Device& doubled = find_device(cell, "XB0/X2/XP0");
  EXPECT_EQ(doubled.drain, "net3");
  EXPECT_EQ(doubled.gate, "XB0/net3");
  EXPECT_EQ(doubled.source, "VDD");
  EXPECT_EQ(doubled.m, 2.0);
  EXPECT_EQ(doubled.ng, 2);
  EXPECT_EQ(find_device(cell, "XB0/X1/XP0").m, 1.0);

  const Device& output = find_device(cell, "XI0/XN0");
  EXPECT_EQ(output.drain, "Z");
  EXPECT_EQ(output.gate, "net3");

  const Device& local = find_device(cell, "XN9");
  EXPECT_EQ(local.gate, "B");
  EXPECT_EQ(local.line, line_in_cell(path, "top", "XN9"));

  auto directions = port_directions(cell);
  EXPECT_EQ(directions.at("Z"), Direction::Output);
  EXPECT_EQ(directions.at("A"), Direction::Input);
  EXPECT_EQ(directions.at("B"), Direction::Input);
}

TEST(Flatten, MiddleLevelAlone) {
  Cell cell = read_cell(case_path("two_level.sp"), "buf2");
  EXPECT_EQ(device_names(cell),
            (std::vector<std::string>{"X1/XN0", "X1/XP0", "X2/XN0", "X2/XP0"}));
  EXPECT_EQ(find_device(cell, "X1/XN0").drain, "net3");
  EXPECT_EQ(find_device(cell, "X2/XN0").drain, "X");
}

TEST(Flatten, GroundNodeStaysGlobal) {
  Cell cell = read_cell(case_path("two_level.sp"), "top_of_ground");
  EXPECT_EQ(find_device(cell, "X1/XN0").source, "0");
  EXPECT_EQ(find_device(cell, "X1/XN0").bulk, "0");
}

TEST(Flatten, InstanceErrors) {
  std::string path = case_path("two_level.sp");
  expect_error([&] { read_cell(path, "wrong_port_count"); }, path,
               line_in_cell(path, "wrong_port_count", "X1 Y A VDD inv"),
               "X1 connects 3 nodes, inv has 4 ports");
  expect_error([&] { read_cell(path, "instance_parameter"); }, path,
               line_in_cell(path, "instance_parameter", "X1"), "parameter wn");
}

TEST(Flatten, CdlSlashCalls) {
  std::string path = case_path("hierarchy.cdl");
  Cell cell = read_cell(path, "buf_cdl");
  EXPECT_EQ(cell.format, Format::Cdl);
  ASSERT_EQ(device_names(cell),
            (std::vector<std::string>{"XI0/MN0", "XI0/MP0", "XI1/MN0", "XI1/MP0"}));
  EXPECT_EQ(find_device(cell, "XI0/MN0").drain, "net1");
  EXPECT_EQ(find_device(cell, "XI1/MP0").gate, "net1");
  EXPECT_EQ(find_device(cell, "XI1/MP0").drain, "X");
  EXPECT_EQ(port_directions(cell).at("X"), Direction::Output);
}

TEST(Flatten, Cycles) {
  std::string path = case_path("cycle.sp");
  expect_error([&] { read_cell(path, "ring_a"); }, path,
               line_in_cell(path, "ring_b", "X1 Y A VDD VSS ring_a"),
               "ring_a -> ring_b -> ring_a");
  expect_error([&] { read_cell(path, "self_loop"); }, path,
               line_in_cell(path, "self_loop", "X1"), "self_loop -> self_loop");
}

TEST(Flatten, DepthLimit) {
  std::string deepest = case_path("depth_16.sp");
  Cell cell = read_cell(deepest, "chain_16");
  ASSERT_EQ(cell.devices.size(), 2u);
  std::string prefix;
  for (int i = 0; i < 16; ++i) prefix += "X1/";
  EXPECT_EQ(cell.devices[0].name, prefix + "XN0");
  EXPECT_EQ(cell.devices[0].drain, "Y");

  std::string past = case_path("depth_17.sp");
  expect_error([&] { read_cell(past, "chain_17"); }, past,
               line_of(past, "X1 Y A VDD VSS chain_17_17"), "deeper than 16 levels");
}

// PORT DIRECTIONS

TEST(Directions, OutputWhicheverDeviceComesFirst) {
  for (const char* name : {"gate_then_channel", "channel_then_gate"}) {
    auto directions = port_directions(read_cell(case_path("directions.sp"), name));
    EXPECT_EQ(directions.at("Y"), Direction::Output) << name;
    EXPECT_EQ(directions.at("A"), Direction::Input) << name;
    EXPECT_EQ(directions.at("VDD"), Direction::Supply) << name;
    EXPECT_EQ(directions.at("VSS"), Direction::Ground) << name;
  }
}

TEST(Directions, SourceOnlyPortIsOutput) {
  auto directions = port_directions(read_cell(case_path("directions.sp"), "source_port"));
  EXPECT_EQ(directions.at("Y"), Direction::Output);
}

TEST(Directions, SparePortIsUnused) {
  auto directions = port_directions(read_cell(case_path("directions.sp"), "spare_port"));
  EXPECT_EQ(directions.at("NC"), Direction::Unused);
  EXPECT_EQ(directions.size(), 5u);
}

TEST(Directions, LowerCaseRails) {
  auto directions = port_directions(read_cell(case_path("directions.sp"), "lower_case_rails"));
  EXPECT_EQ(directions.at("vdd"), Direction::Supply);
  EXPECT_EQ(directions.at("vss"), Direction::Ground);
}

TEST(Directions, Refusals) {
  std::string path = case_path("directions.sp");
  auto directions_of = [&](const std::string& name) {
    return [&path, name] { port_directions(read_cell(path, name)); };
  };
  expect_error(directions_of("bulk_port"), path, line_of(path, ".subckt bulk_port"),
               "VB of bulk_port reaches only transistor bulks");
  expect_error(directions_of("no_vdd"), path, line_of(path, ".subckt no_vdd"), "no VDD port");
  expect_error(directions_of("no_vss"), path, line_of(path, ".subckt no_vss"), "no VSS port");
}

TEST(Directions, HandBuiltCellWithRepeatedPort) {
  Cell cell = read_cell(case_path("directions.sp"), "spare_port");
  cell.ports.push_back("nc");
  EXPECT_THROW(port_directions(cell), Error);
}

// KIT PATH

class DefaultPath : public ::testing::Test {
 protected:
  void SetUp() override {
    const char* value = std::getenv("PDK_ROOT");
    if (value) saved_ = value;
  }
  void TearDown() override {
    if (saved_)
      setenv("PDK_ROOT", saved_->c_str(), 1);
    else
      unsetenv("PDK_ROOT");
  }
  std::optional<std::string> saved_;
};

TEST_F(DefaultPath, FollowsPdkRoot) {
  setenv("PDK_ROOT", "/tmp/nokit", 1);
  EXPECT_EQ(default_netlist_path(),
            "/tmp/nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice");
}

TEST_F(DefaultPath, UnsetOrEmptyPdkRootFails) {
  unsetenv("PDK_ROOT");
  EXPECT_THROW(default_netlist_path(), Error);
  setenv("PDK_ROOT", "", 1);
  EXPECT_THROW(default_netlist_path(), Error);
}

TEST_F(DefaultPath, MissingKitFails) {
  setenv("PDK_ROOT", "/tmp/nokit", 1);
  std::string path = default_netlist_path();
  expect_error([&] { read_cell(path, "sg13g2_ebufn_2"); }, path, 0, "no such netlist file");
}

}  // namespace
}  // namespace probearc::netlist
