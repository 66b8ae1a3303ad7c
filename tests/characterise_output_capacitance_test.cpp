#include <filesystem>
#include <fstream>
#include <iostream>
#include <sstream>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::characterise;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::vector<std::string> tristate_ports{"Z", "A", "TE_B", "VDD", "VSS"};
const std::vector<std::map<std::string, bool>> disabled{{{"A", false}, {"TE_B", true}}, {{"A", true}, {"TE_B", true}}};

std::string read(const std::string& path) {
  std::ifstream in(path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

// Runs go beside the test binary, inside the build folder.
fs::path run_folder(const std::string& name) {
  fs::path folder = fs::canonical("/proc/self/exe").parent_path() / "runs_output_capacitance" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

Options options_in(const fs::path& folder) {
  Options options;
  options.netlist = netlist::default_netlist_path();
  options.decks_dir = source + "/decks";
  options.out_dir = folder.string();
  options.workers = 1;
  return options;
}

// Small-signal capacitance of Z at VDD/2 with A low, then high.
std::pair<double, double> ac_capacitance(const fs::path& folder, const std::string& deck_name) {
  spice::Setup setup;
  setup.run_root = (folder / "ac").string();
  spice::Runner runner(setup);
  spice::Deck deck;
  deck.name = deck_name;
  deck.text = spice::render(read(source + "/tests/cases/characterise/" + deck_name + ".sp"),
                            {{"netlist", netlist::default_netlist_path()}}, deck_name + ".sp");
  deck.points = {{"a0", {}, 1e-3, {"capacitance"}}, {"a1", {}, 1e-3, {"capacitance"}}};
  auto outcome = runner.run(deck);
  for (const auto& point : outcome.points)
    if (!point.ok) throw std::runtime_error(point.error);
  return {outcome.points[0].values.at("capacitance"), outcome.points[1].values.at("capacitance")};
}

void compare(const std::string& cell, const std::string& deck_name, double bound) {
  auto folder = run_folder(cell);
  Characteriser characteriser(corner_named("tt"), options_in(folder));
  auto [rise, fall] = characteriser.input_capacitance(cell, tristate_ports, "Z", {}, disabled, ChargeWindow::swing);
  auto [a_low, a_high] = ac_capacitance(folder, deck_name);
  double small_signal = (a_low + a_high) / 2;
  std::cout << cell << " Z disabled: charge rise " << rise * 1e15 << " fF, fall " << fall * 1e15 << " fF; ac at VDD/2 "
            << a_low * 1e15 << " fF (A=0), " << a_high * 1e15 << " fF (A=1), mean " << small_signal * 1e15 << " fF\n";

  EXPECT_GT(small_signal, 1e-15);
  EXPECT_NEAR(rise, small_signal, bound * small_signal);
  EXPECT_NEAR(fall, small_signal, bound * small_signal);
  fs::remove_all(folder);
}

}  // namespace

// SECOND METHOD
// Charge over a rail-to-rail swing against Im(I) / (2 pi f) at 10 MHz with Z
// biased at VDD/2, each averaged over A low and A high. The capacitance on Z
// depends on its voltage, because junction and overlap capacitances do and
// because the disabled stack's inner node joins Z only while the series device
// between them conducts. At tt the charge method gave 18.4 fF rising and 17.7 fF
// falling for einvn_8 against 21.0 fF small-signal (23.2 fF at A=0, 18.8 fF at
// A=1), and 5.12 fF and 4.90 fF for ebufn_2 against 5.84 fF (5.27 fF and
// 6.41 fF). A 25% bound holds those and still fails at half or twice the value.
TEST(OutputCapacitance, Einvn8DisabledAgreesWithSmallSignal) {
  compare("sg13g2_einvn_8", "einvn_8_output_ac", 0.25);
}

TEST(OutputCapacitance, Ebufn2DisabledAgreesWithSmallSignal) {
  compare("sg13g2_ebufn_2", "ebufn_2_output_ac", 0.25);
}
