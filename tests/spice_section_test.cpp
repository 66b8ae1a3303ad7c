#include <filesystem>
#include <string>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.hpp"
#include "common/pdk.hpp"
#include "spice/spice.hpp"

using probearc::Error;
using namespace probearc::spice;
namespace fs = std::filesystem;

namespace {

std::string case_path(const std::string& name) {
  return std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/spice/" + name;
}

std::string corner_file() {
  return probearc::pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib";
}

std::string inverter_deck(const std::string& models_line) {
  return "* inv_1 falling output\n.option num_threads=1\n" + models_line + "\n.include " + probearc::pdk_root() +
         "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n.temp 25\n"
         "VDD vdd 0 1.2\nVSS vss 0 0\nVIN a 0 PWL(0 0 100p 0 130p 1.2)\nXDUT y a vdd vss sg13g2_inv_1\nCL y 0 10f\n"
         ".control\necho probearc begin p\ntran 1p 500p\n"
         "meas tran tphl trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=1\n"
         "echo probearc p tphl = $&tphl\necho probearc end p\nquit\n.endc\n.end\n";
}

}  // namespace

// SECTION TEXT
TEST(LibrarySection, CutsTheLinesBetweenItsMarkersWhateverTheCase) {
  EXPECT_EQ(library_section(case_path("sections/two.lib"), "first"), ".param a = 1\n");
  EXPECT_EQ(library_section(case_path("sections/two.lib"), "SECOND"), "  .param b = 2\n");
  std::string tt = library_section(corner_file(), "mos_tt");
  EXPECT_NE(tt.find(".include sg13g2_moslv_mod.lib"), std::string::npos);
  EXPECT_EQ(tt.find("mismatch"), std::string::npos);
}

TEST(LibrarySection, MissingUnclosedOrRepeatedSectionFails) {
  EXPECT_THROW(library_section(corner_file(), "mos_nokit"), Error);
  EXPECT_THROW(library_section(case_path("sections/unclosed.lib"), "second"), Error);
  EXPECT_THROW(library_section(case_path("sections/twice.lib"), "first"), Error);
  EXPECT_THROW(library_section(case_path("sections/none.lib"), "first"), Error);
}

// A copy of mos_tt beside the deck gives the same delay as the corner file
TEST(LibrarySection, CopyBesideTheDeckGivesTheSameDelay) {
  fs::path root = fs::temp_directory_path() / ("probearc_section_" + std::to_string(::getpid()));
  fs::remove_all(root);
  probearc::spice::Setup setup;
  setup.run_root = (root / "runs").string();
  setup.folder_files["mos_tt.lib"] = library_section(corner_file(), "mos_tt");
  Runner runner(setup);

  Deck whole{"whole", inverter_deck(".lib cornerMOSlv.lib mos_tt"), {Point{"p", {}, 1e-3, {"tphl"}}}, {}};
  Deck copied{"copied", inverter_deck(".include mos_tt.lib"), {Point{"p", {}, 1e-3, {"tphl"}}}, {}};
  auto first = runner.run(whole);
  auto second = runner.run(copied);
  ASSERT_TRUE(first.points.front().ok) << first.points.front().error;
  ASSERT_TRUE(second.points.front().ok) << second.points.front().error;
  EXPECT_EQ(first.points.front().values.at("tphl"), second.points.front().values.at("tphl"));
  EXPECT_TRUE(fs::exists(root / "runs" / "worker0" / "mos_tt.lib"));
  fs::remove_all(root);
}

TEST(LibrarySection, FolderFileWithAReservedNameFails) {
  probearc::spice::Setup setup;
  setup.run_root = (fs::temp_directory_path() / "probearc_section_names").string();
  setup.folder_files[".spiceinit"] = "* no\n";
  EXPECT_THROW(Runner runner(setup), Error);
  setup.folder_files.clear();
  setup.folder_files["../up.lib"] = "* no\n";
  EXPECT_THROW(Runner runner(setup), Error);
}
