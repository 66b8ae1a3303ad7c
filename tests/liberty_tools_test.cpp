#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>
#include <string>
#include <sys/wait.h>

#include <gtest/gtest.h>

#include "common/pdk.hpp"
#include <unistd.h>

#include "liberty/liberty.hpp"

namespace probearc::liberty {
namespace {

namespace fs = std::filesystem;

std::string case_path(const std::string& name) {
  // Headers cut from the kit's Liberty are fixtures; the rest are our own cases.
  const char* folder = name.rfind("header_", 0) == 0 ? "/tests/fixtures/liberty/" : "/tests/cases/liberty/";
  return std::string(PROBEARC_SOURCE_DIR) + folder + name;
}

std::string kit_liberty() {
  return probearc::pdk_root() +
         "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

class Scratch {
 public:
  explicit Scratch(const std::string& name)
      : path_(fs::temp_directory_path() / ("probearc_liberty_" + name + "_" + std::to_string(getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~Scratch() { fs::remove_all(path_); }

  std::string write(const std::string& name, const std::string& text) const {
    const std::string file = (path_ / name).string();
    std::ofstream(file) << text;
    return file;
  }

 private:
  fs::path path_;
};

struct ToolRun {
  int status = -1;
  std::string output;
};

ToolRun run(const std::string& command) {
  ToolRun result;
  FILE* pipe = popen((command + " 2>&1").c_str(), "r");
  if (!pipe) return result;
  std::array<char, 4096> buffer{};
  std::size_t count = 0;
  while ((count = fread(buffer.data(), 1, buffer.size(), pipe)) > 0) result.output.append(buffer.data(), count);
  const int status = pclose(pipe);
  result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
  return result;
}

bool on_path(const std::string& tool) { return run("command -v " + tool).status == 0; }

std::vector<std::string> complaints(const std::string& output) {
  static const std::regex complaint(R"(^\s*(warning|error)\b)", std::regex::icase);
  std::vector<std::string> found;
  std::istringstream lines(output);
  std::string line;
  while (std::getline(lines, line)) {
    if (std::regex_search(line, complaint)) found.push_back(line);
  }
  return found;
}

// FORMAT LIBRARY
// One NAND2 with made-up tables whose four corners differ in every grid
// cell, so an interpolation on the wrong axis shows.
Table made_up(double scale) {
  Table table;
  table.index_1 = {0.0186, 0.174, 0.6408, 2.5074};
  table.index_2 = {0.001, 0.039, 0.108, 0.3};
  table.values = {{0.011, 0.042, 0.093, 0.231},
                  {0.029, 0.066, 0.121, 0.262},
                  {0.071, 0.118, 0.187, 0.344},
                  {0.152, 0.219, 0.305, 0.497}};
  for (auto& row : table.values) {
    for (double& value : row) value *= scale;
  }
  return table;
}

TimingArc arc(const std::string& related, const std::string& when, double scale) {
  TimingArc result;
  result.related_pin = related;
  result.timing_sense = "negative_unate";
  result.timing_type = "combinational";
  result.when = when;
  result.cell_rise = made_up(scale * 1.3);
  result.rise_transition = made_up(scale * 1.7);
  result.cell_fall = made_up(scale);
  result.fall_transition = made_up(scale * 1.1);
  return result;
}

Cell nand2() {
  Pin y;
  y.name = "Y";
  y.direction = "output";
  y.function = "!(A&B)";
  y.max_capacitance = 0.3;
  y.min_capacitance = 0.001;
  y.timing = {arc("A", "", 1.0), arc("B", "A", 1.2), arc("B", "", 1.2)};
  y.timing[1].cell_rise->index_2 = {0.001, 0.02, 0.039, 0.0648, 0.108, 0.3};
  y.timing[1].cell_rise->values = {{0.01, 0.02, 0.03, 0.04, 0.05, 0.06},
                                   {0.02, 0.03, 0.04, 0.05, 0.06, 0.07},
                                   {0.03, 0.04, 0.05, 0.06, 0.07, 0.08},
                                   {0.04, 0.05, 0.06, 0.07, 0.08, 0.09}};

  Cell cell;
  cell.name = "sg13g2_nand2_1";
  cell.area = 7.2576;
  cell.pins = {y};
  for (const char* name : {"A", "B"}) {
    Pin pin;
    pin.name = name;
    pin.direction = "input";
    pin.capacitance = 0.0031;
    pin.rise_capacitance = 0.0032;
    pin.fall_capacitance = 0.003;
    pin.max_transition = 2.5074;
    cell.pins.push_back(pin);
  }
  return cell;
}

std::string format_library() {
  const Header header = read_header(case_path("header_typ.lib"));
  return write_library(header, "probearc_format", {write_cell(nand2())});
}

// READERS
TEST(LibertyTools, OpenStaReadsWithoutWarning) {
  ASSERT_TRUE(on_path("sta")) << "OpenSTA (sta) is not on PATH";
  const Scratch scratch("sta_read");
  const std::string library = scratch.write("format.lib", format_library());
  const std::string script = scratch.write(
      "read.tcl", "read_liberty " + library + "\nputs \"probearc cells [llength [get_lib_cells probearc_format/*]]\"\nexit\n");

  const ToolRun result = run("sta -no_init -no_splash -exit " + script);
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(complaints(result.output).empty()) << result.output;
  EXPECT_NE(result.output.find("probearc cells 1"), std::string::npos) << result.output;
}

TEST(LibertyTools, YosysReadsAsLibrary) {
  ASSERT_TRUE(on_path("yosys")) << "yosys is not on PATH";
  const Scratch scratch("yosys_read");
  const std::string library = scratch.write("format.lib", format_library());

  const ToolRun result = run("yosys -p \"read_liberty -lib " + library + "\"");
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(complaints(result.output).empty()) << result.output;
  EXPECT_NE(result.output.find("Imported 1 cell types"), std::string::npos) << result.output;
}

// The first six cells of the kit, rewritten from the shipped tables, cover
// tri-state outputs, output capacitance and the kit's expression syntax.
TEST(LibertyTools, KitCellsRewrittenReadCleanly) {
  ASSERT_TRUE(on_path("sta")) << "OpenSTA (sta) is not on PATH";
  const Library kit = read_library(kit_liberty());
  std::vector<std::string> cells;
  for (const char* name : {"sg13g2_ebufn_2", "sg13g2_einvn_8", "sg13g2_mux4_1", "sg13g2_a221oi_1", "sg13g2_xnor2_1",
                           "sg13g2_nor4_2"}) {
    cells.push_back(write_cell(find_cell(kit, name)));
  }
  const Scratch scratch("kit_cells");
  const std::string library = scratch.write("kit.lib", write_library(kit.header, "probearc_kit", cells));
  const std::string script = scratch.write(
      "read.tcl", "read_liberty " + library + "\nputs \"probearc cells [llength [get_lib_cells probearc_kit/*]]\"\nexit\n");

  const ToolRun result = run("sta -no_init -no_splash -exit " + script);
  EXPECT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(complaints(result.output).empty()) << result.output;
  EXPECT_NE(result.output.find("probearc cells 6"), std::string::npos) << result.output;

  const Library reread = read_library(library);
  const Cell& rewritten = find_cell(reread, "sg13g2_ebufn_2");
  const Cell& shipped = find_cell(kit, "sg13g2_ebufn_2");
  EXPECT_EQ(rewritten.pins[2].three_state, "TE_B");
  EXPECT_EQ(rewritten.pins[2].timing[1].cell_rise->values, shipped.pins[0].timing[1].cell_rise->values);
  EXPECT_EQ(rewritten.pins[2].timing[1].cell_rise->index_2, shipped.pins[0].timing[1].cell_rise->index_2);
}

// LOOKUP AGAINST OPENSTA
// report_dcalc prints OpenSTA's own table value for A falling to Y rising and
// the reverse. The points are inside, in the last interval and outside the
// table on both sides.
TEST(LibertyTools, OpenStaLooksUpAsInterpolate) {
  ASSERT_TRUE(on_path("sta")) << "OpenSTA (sta) is not on PATH";
  const Scratch scratch("sta_lookup");
  const std::string library = scratch.write("format.lib", format_library());
  const std::array<std::pair<double, double>, 4> points = {
      {{0.3, 0.07}, {1.9, 0.2}, {3.1, 0.45}, {0.01, 0.0005}}};

  std::string script = "read_liberty " + library + "\nread_verilog " + case_path("sta_nand2.v") +
                       "\nlink_design top\n";
  for (const auto& [slew, load] : points) {
    script += "set_input_transition " + std::to_string(slew) + " [get_ports a]\n";
    script += "set_load " + std::to_string(load) + " [get_ports y]\n";
    script += "report_dcalc -from u1/A -to u1/Y -max -digits 6\n";
  }
  script += "exit\n";
  const ToolRun result = run("sta -no_init -no_splash -exit " + scratch.write("lookup.tcl", script));
  ASSERT_EQ(result.status, 0) << result.output;
  EXPECT_TRUE(complaints(result.output).empty()) << result.output;

  std::vector<double> reported;
  const std::regex value_line(R"(Table value = ([-0-9.eE+]+))");
  for (auto it = std::sregex_iterator(result.output.begin(), result.output.end(), value_line);
       it != std::sregex_iterator(); ++it) {
    reported.push_back(std::stod((*it)[1]));
  }
  ASSERT_EQ(reported.size(), 4 * points.size()) << result.output;

  const Cell cell = nand2();
  const TimingArc& arc = cell.pins[0].timing[0];
  for (std::size_t p = 0; p < points.size(); ++p) {
    const auto [slew, load] = points[p];
    const double expected[4] = {interpolate(*arc.cell_fall, slew, load), interpolate(*arc.fall_transition, slew, load),
                                interpolate(*arc.cell_rise, slew, load), interpolate(*arc.rise_transition, slew, load)};
    for (int k = 0; k < 4; ++k) {
      EXPECT_NEAR(reported[4 * p + k], expected[k], 1e-5 * std::fabs(expected[k]) + 2e-6)
          << "point " << slew << ", " << load << " table " << k;
    }
  }
}

}  // namespace
}  // namespace probearc::liberty
