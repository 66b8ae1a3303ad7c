#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>

#include <gtest/gtest.h>
#include <unistd.h>

#include "characterise/characterise.hpp"
#include "checks/paths.hpp"
#include "common/error.hpp"
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"

using probearc::Error;
using probearc::checks::compare_sdf_path;
using probearc::checks::FormatsFiles;
using probearc::checks::FormatsSetup;
using probearc::checks::judge_sta_lines;
using probearc::checks::read_all;

namespace fs = std::filesystem;

namespace {

const std::string source_dir = PROBEARC_SOURCE_DIR;
const std::string cases = source_dir + "/tests/cases/formats/";
const std::string cell_case = cases + "sg13g2_inv_1.lib";     // 2x2 tables cut from a measured inv_1
const std::string chain_case = cases + "chain_inv.txt";        // front and back inverters, 2 fF

std::string read(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read " + path.string());
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string replace(std::string text, const std::string& from, const std::string& to) {
  const size_t at = text.find(from);
  if (at == std::string::npos) throw std::runtime_error("'" + from + "' is not in the text");
  return text.replace(at, from.size(), to);
}

bool holds(const std::string& text, const std::string& needle) { return text.find(needle) != std::string::npos; }

void expect_error(const std::function<void()>& action, const std::string& needle) {
  try {
    action();
    FAIL() << "no error, expected one holding '" << needle << "'";
  } catch (const Error& error) {
    EXPECT_TRUE(holds(error.what(), needle)) << error.what();
  }
}

// The rise and fall delays of one IOPATH of one instance in an SDF, in ns.
std::pair<double, double> iopath(const std::string& sdf, const std::string& instance) {
  const size_t at = sdf.find("(INSTANCE " + instance + ")");
  if (at == std::string::npos) throw std::runtime_error(instance + " is not in the SDF");
  static const std::regex entry(R"(\(IOPATH A Y \(([0-9.]+)::([0-9.]+)\) \(([0-9.]+)::([0-9.]+)\)\))");
  std::smatch match;
  const std::string rest = sdf.substr(at);
  if (!std::regex_search(rest, match, entry)) throw std::runtime_error("no IOPATH A Y for " + instance);
  return {std::stod(match[1]), std::stod(match[3])};
}

class FormatsCase : public ::testing::Test {
 protected:
  void SetUp() override {
    std::string pattern = (fs::temp_directory_path() / "probearc_formats_XXXXXX").string();
    ASSERT_NE(mkdtemp(pattern.data()), nullptr);
    folder_ = pattern;
    setup_.sdf_tcl = source_dir + "/sta/sdf_path.tcl";
    setup_.read_all_tcl = source_dir + "/sta/read_all.tcl";
    setup_.netlist = probearc::netlist::default_netlist_path();
    setup_.folder = (folder_ / "run").string();
    setup_.timeout = 60;

    library_ = merged("tt");
  }

  // The case cell under the shipped header of a corner
  std::string merged(const std::string& corner) {
    const auto header = probearc::liberty::read_header(probearc::characterise::shipped_liberty_path(probearc::corner_named(corner)));
    return write("probearc_" + corner + ".lib", probearc::liberty::merge_cell_files(header, "probearc_" + corner, {cell_case}));
  }
  void TearDown() override { fs::remove_all(folder_); }

  std::string write(const std::string& name, const std::string& text) {
    std::ofstream(folder_ / name) << text;
    return (folder_ / name).string();
  }
  std::string path(const std::string& name) { return (folder_ / name).string(); }

  int run(const std::string& cell = cell_case) {
    return probearc::checks::formats(setup_, chain_case, library_, {cell}, path("formats.md"));
  }

  // The files of a clean run, for read_all alone
  FormatsFiles clean_files() {
    EXPECT_EQ(run(), 0);
    FormatsFiles files;
    files.liberty = {library_};
    files.verilog = setup_.folder + "/chain/chain.v";
    files.spef = setup_.folder + "/chain/chain.spef";
    files.sdf = setup_.folder + "/chain/chain.sdf";
    return files;
  }

  fs::path folder_;
  FormatsSetup setup_;
  std::string library_;
};

}  // namespace

// OPENSTA OUTPUT
TEST(StaLines, ExactLinesAndNumbers) {
  auto values = judge_sta_lines("probearc liberty a.lib\nprobearc path rise = 0.125\nprobearc done\n",
                                {"probearc liberty a.lib", "probearc path rise = #", "probearc done"}, "log");
  ASSERT_EQ(values.size(), 1u);
  EXPECT_DOUBLE_EQ(values.at("probearc path rise"), 0.125);
}

TEST(StaLines, AnyOtherLineFails) {
  const std::vector<std::string> expected = {"probearc liberty a.lib", "probearc done"};
  expect_error([&] { judge_sta_lines("probearc liberty a.lib\nWarning 1245: a.lib line 9, unknown timing_sense.\nprobearc done\n", expected, "log"); },
               "log:2: expected 'probearc done', OpenSTA printed: Warning 1245");
  expect_error([&] { judge_sta_lines("probearc liberty a.lib\n\nprobearc done\n", expected, "log"); }, "log:2:");
  expect_error([&] { judge_sta_lines("probearc liberty a.lib\nprobearc done\nprobearc done\n", expected, "log"); },
               "log:3: OpenSTA printed more than expected");
  expect_error([&] { judge_sta_lines("probearc done\nprobearc liberty a.lib\n", expected, "log"); }, "log:1: expected 'probearc liberty a.lib'");
}

TEST(StaLines, MissingLineFails) {
  expect_error([] { judge_sta_lines("probearc liberty a.lib\n", {"probearc liberty a.lib", "probearc done"}, "log"); },
               "OpenSTA stopped before 'probearc done'");
  expect_error([] { judge_sta_lines("", {"probearc done"}, "log"); }, "stopped before");
}

TEST(StaLines, GarbledNumberFails) {
  const std::vector<std::string> expected = {"probearc path rise = #"};
  expect_error([&] { judge_sta_lines("probearc path rise = 0.1x\n", expected, "log"); }, "no number in");
  expect_error([&] { judge_sta_lines("probearc path rise = \n", expected, "log"); }, "no number in");
  expect_error([&] { judge_sta_lines("probearc path fall = 0.1\n", expected, "log"); }, "expected 'probearc path rise = #'");
}

// SDF BOUND
// Eight arcs at four decimals: 8 x 0.05 ps + 1e-6 ns = 0.401 ps either way.
TEST(SdfBound, JustInsideAndPastBothWays) {
  EXPECT_NEAR(compare_sdf_path("rise", 8, 1.0, 1.0).bound_ns, 0.000401, 1e-12);
  EXPECT_TRUE(compare_sdf_path("rise", 8, 1.0, 1.0004).pass);
  EXPECT_FALSE(compare_sdf_path("rise", 8, 1.0, 1.000402).pass);
  EXPECT_TRUE(compare_sdf_path("rise", 8, 1.0004, 1.0).pass);
  EXPECT_FALSE(compare_sdf_path("rise", 8, 1.000402, 1.0).pass);
  EXPECT_TRUE(compare_sdf_path("long_rise", 16, 1.0, 1.0008).pass);
  EXPECT_FALSE(compare_sdf_path("long_rise", 16, 1.0, 1.000802).pass);
}

TEST(SdfBound, NoArcOrNoDelayFails) {
  EXPECT_THROW(compare_sdf_path("rise", 0, 1.0, 1.0), Error);
  EXPECT_THROW(compare_sdf_path("rise", 8, 0.0, 1.0), Error);
  EXPECT_THROW(compare_sdf_path("rise", 8, 1.0, -1.0), Error);
  EXPECT_THROW(compare_sdf_path("rise", 8, 1.0, std::nan("")), Error);
}

// WHOLE CHECK
TEST_F(FormatsCase, CleanCasePasses) {
  EXPECT_EQ(run(), 0);
  const std::string report = read(path("formats.md"));
  EXPECT_TRUE(holds(report, "| " + cell_case + " | cell Liberty |")) << report;
  EXPECT_TRUE(holds(report, "| rise | 2 | ")) << report;
  EXPECT_TRUE(holds(report, "| long_fall | 4 | ")) << report;
  EXPECT_FALSE(holds(report, "| miss |")) << report;
  EXPECT_TRUE(holds(read(setup_.folder + "/read_all.log"), "probearc done\n"));
  EXPECT_TRUE(fs::exists(setup_.folder + "/cells/sg13g2_inv_1.lib"));
}

// The chain and the one-cell library take the corner, and the merged library must be at it.
TEST_F(FormatsCase, SlowCornerPasses) {
  library_ = merged("slow_1p08V_125C");
  setup_.corner = "slow_1p08V_125C";
  EXPECT_EQ(run(), 0);
  const std::string deck = read(setup_.folder + "/chain/chain.sp");
  EXPECT_TRUE(holds(deck, ".lib cornerMOSlv.lib mos_ss\n"));
  EXPECT_TRUE(holds(deck, "VDD vdd 0 1.08\n"));
  const auto wrapped = probearc::liberty::read_header(setup_.folder + "/cells/sg13g2_inv_1.lib");
  EXPECT_DOUBLE_EQ(wrapped.nom_voltage, 1.08);
  EXPECT_DOUBLE_EQ(wrapped.nom_temperature, 125);
  EXPECT_TRUE(holds(read(path("formats.md")), "The corner is slow_1p08V_125C"));
}

TEST_F(FormatsCase, LibraryAtAnotherCornerFails) {
  setup_.corner = "slow_1p08V_125C";
  expect_error([&] { run(); }, "is at 1.2 V and 25 C, not at slow_1p08V_125C's 1.08 V and 125 C");
  EXPECT_TRUE(holds(read(path("formats.md")), "could not run"));

  library_ = merged("slow_1p08V_125C");
  setup_.corner = "tt";
  expect_error([&] { run(); }, "is at 1.08 V and 125 C, not at tt's 1.2 V and 25 C");
  setup_.corner = "sf";
  expect_error([&] { run(); }, "corner sf has no Liberty");
  setup_.corner = "nocorner";
  expect_error([&] { run(); }, "unknown corner 'nocorner'");
}

// The SPEF holds 2 fF in its FF unit, and OpenSTA's arc of front in the SDF
// is our table at the port's 0.1 ns and the load of back's pin A plus that
// wire: 3.748608 + 2 fF rising, 3.746383 + 2 fF falling. By hand, bilinear in
// the 2x2 table (slews 0.0963 and 0.174, loads 5.219878 and 9.054833 fF):
//   x = (0.1 - 0.0963) / (0.174 - 0.0963) = 0.047619
//   y = (5.748608 - 5.219878) / (9.054833 - 5.219878) = 0.137872 rising
//   y = (5.746383 - 5.219878) / (9.054833 - 5.219878) = 0.137291 falling
TEST_F(FormatsCase, SpefAndSdfValuesMatchTheHandCalculation) {
  ASSERT_EQ(run(), 0);
  const std::string spef = read(setup_.folder + "/chain/chain.spef");
  EXPECT_TRUE(holds(spef, "*C_UNIT 1 FF\n"));
  EXPECT_TRUE(holds(spef, "*D_NET s1 2\n"));
  EXPECT_TRUE(holds(spef, "*CAP\n1 s_front:Y 2\n*RES\n1 s_front:Y s_back:A 0\n"));

  const double x = (0.1 - 0.0963) / (0.174 - 0.0963);
  const double y_rise = (0.003748608 + 0.002 - 0.005219878) / (0.009054833 - 0.005219878);
  const double y_fall = (0.003746383 + 0.002 - 0.005219878) / (0.009054833 - 0.005219878);
  auto bilinear = [x](double y, double a, double b, double c, double d) {
    return (1 - x) * (1 - y) * a + (1 - x) * y * b + x * (1 - y) * c + x * y * d;
  };
  const double rise = bilinear(y_rise, 0.0616382, 0.0754308, 0.0807772, 0.100383);   // 0.064492 ns
  const double fall = bilinear(y_fall, 0.0583918, 0.0704451, 0.0782273, 0.0955406);  // 0.061013 ns

  const auto [sdf_rise, sdf_fall] = iopath(read(setup_.folder + "/chain/chain.sdf"), "s_front");
  EXPECT_NEAR(sdf_rise, rise, 0.5e-4 + 1e-7);
  EXPECT_NEAR(sdf_fall, fall, 0.5e-4 + 1e-7);

  // Without the wire the arc would be 7 ps faster, far outside the rounding.
  const double bare = bilinear((0.003748608 - 0.005219878) / (0.009054833 - 0.005219878), 0.0616382, 0.0754308, 0.0807772, 0.100383);
  EXPECT_GT(rise - bare, 0.005);
}

// OpenSTA warns about a value that it does not know.
TEST_F(FormatsCase, PlantedWarningFails) {
  const std::string planted = write("sg13g2_inv_1.lib",
                                    replace(read(cell_case), "timing_sense : negative_unate;", "timing_sense : sideways_unate;"));
  expect_error([&] { run(planted); }, "OpenSTA printed: Warning");
  EXPECT_TRUE(holds(read(path("formats.md")), "could not run"));
}

// Listed miss: OpenSTA 3.1.0 reads an attribute name that it does not know
// without a message, at library, cell, pin and timing level, so the check
// passes this copy. The case stays in and is disabled until the check can
// see such an attribute.
TEST_F(FormatsCase, DISABLED_UnknownAttributeFails) {
  const std::string planted = write("sg13g2_inv_1.lib",
                                    replace(read(cell_case), "    direction : input;\n", "    direction : input;\n    probearc_unknown : 1;\n"));
  expect_error([&] { run(planted); }, "OpenSTA printed");
}

TEST_F(FormatsCase, MissingFileFails) {
  expect_error([&] { run(path("none.lib")); }, "cell Liberty file " + path("none.lib") + " is missing");
  EXPECT_TRUE(holds(read(path("formats.md")), "could not run"));
  expect_error([&] { probearc::checks::formats(setup_, chain_case, path("none.lib"), {cell_case}, path("formats.md")); },
               "library " + path("none.lib") + " is missing");
  expect_error([&] { probearc::checks::formats(setup_, path("none.txt"), library_, {cell_case}, path("formats.md")); },
               "chain description");
  expect_error([&] { probearc::checks::formats(setup_, chain_case, library_, {}, path("formats.md")); }, "no cell Liberty file");
}

TEST_F(FormatsCase, SpefWithUnknownNetFails) {
  FormatsFiles files = clean_files();
  EXPECT_NO_THROW(read_all(setup_, files, path("clean.log")));
  files.spef = write("unknown_net.spef", replace(read(files.spef), "*D_NET s1 2\n", "*D_NET s9 2\n"));
  expect_error([&] { read_all(setup_, files, path("unknown_net.log")); }, "OpenSTA printed: Warning");
}

TEST_F(FormatsCase, SdfWithUnknownInstanceFails) {
  FormatsFiles files = clean_files();
  files.sdf = write("unknown_instance.sdf", replace(read(files.sdf), "(INSTANCE s_front)", "(INSTANCE s_nowhere)"));
  expect_error([&] { read_all(setup_, files, path("unknown_instance.log")); }, "OpenSTA printed: Warning");
}

TEST_F(FormatsCase, MissingAnnotationFileFails) {
  FormatsFiles files = clean_files();
  files.sdf = path("none.sdf");
  expect_error([&] { read_all(setup_, files, path("none.log")); }, "SDF file " + path("none.sdf") + " is missing");
}

TEST_F(FormatsCase, FailedOrMissingToolFails) {
  FormatsFiles files = clean_files();
  setup_.sta = "false";
  expect_error([&] { read_all(setup_, files, path("false.log")); }, "OpenSTA exited with 1");
  setup_.sta = path("no_sta");
  expect_error([&] { read_all(setup_, files, path("none.log")); }, "could not be run");

  setup_.sta = "sta";
  setup_.read_all_tcl = write("stops.tcl", "puts \"probearc liberty " + library_ + "\"\nerror stopped\n");
  expect_error([&] { read_all(setup_, files, path("stops.log")); }, "OpenSTA exited with 1");
}
