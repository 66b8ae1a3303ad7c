#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <iostream>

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

std::string kit_netlist() {
  return probearc::pdk_root() +
         "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

// Scratch folder per test, removed afterwards
class Scratch {
 public:
  explicit Scratch(const std::string& name)
      : path_(fs::temp_directory_path() / ("probearc_spice_" + name + "_" + std::to_string(::getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~Scratch() {
    std::error_code code;
    fs::remove_all(path_, code);
  }
  std::string operator/(const std::string& name) const { return (path_ / name).string(); }

 private:
  fs::path path_;
};

Setup make_setup(const Scratch& scratch, int workers) {
  probearc::spice::Setup setup;
  setup.run_root = scratch / "runs";
  setup.cache_dir = scratch / "cache";
  setup.workers = workers;
  return setup;
}

Deck inverter_deck(const std::string& name, double load_p1, double load_p2) {
  auto femto = [](double farad) { return std::to_string(farad * 1e15) + "f"; };
  std::string text = render(read_template(case_path("inv_1.sp")),
                            {{"netlist", kit_netlist()}, {"load_p1", femto(load_p1)}, {"load_p2", femto(load_p2)}},
                            "inv_1.sp");
  return Deck{name,
              text,
              {Point{"p1", {{"load", load_p1}}, 1e-3, {"tphl", "tf"}},
               Point{"p2", {{"load", load_p2}}, 1e-3, {"tphl", "tf"}}},
              {kit_netlist()}};
}

}  // namespace

// SESSIONS
TEST(SpiceRunner, InverterDecksThroughTwoWorkers) {
  Scratch scratch("two_workers");
  Runner runner(make_setup(scratch, 2));
  std::vector<Deck> decks{inverter_deck("inv_light", 5e-15, 20e-15), inverter_deck("inv_heavy", 10e-15, 40e-15)};

  auto start = std::chrono::steady_clock::now();
  auto results = runner.run_all(decks);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  ASSERT_EQ(results.size(), 2u);
  std::cout << "inverter decks: 2 sessions on 2 workers in " << seconds << " s (" << results[0].deck_path << ", "
            << results[1].deck_path << ")\n";
  for (size_t d = 0; d < results.size(); ++d) {
    const auto& result = results[d];
    EXPECT_EQ(result.name, decks[d].name);
    EXPECT_FALSE(result.from_cache);
    EXPECT_TRUE(fs::exists(result.log_path)) << result.log_path;
    std::string folder = fs::path(result.deck_path).parent_path().filename().string();
    EXPECT_TRUE(folder == "worker0" || folder == "worker1") << result.deck_path;
    EXPECT_EQ(fs::path(result.log_path).filename().string(), decks[d].name + ".log");
    ASSERT_EQ(result.points.size(), 2u);
    for (size_t p = 0; p < 2; ++p) {
      ASSERT_TRUE(result.points[p].ok) << result.points[p].error;
      EXPECT_EQ(result.points[p].tag, decks[d].points[p].tag);
      EXPECT_NEAR(result.points[p].values.at("echo_load"), decks[d].points[p].expected.at("load"), 1e-18);
    }
    EXPECT_GT(result.points[0].values.at("tphl"), 0.0);
    EXPECT_GT(result.points[1].values.at("tphl"), result.points[0].values.at("tphl"));
    EXPECT_GT(result.points[1].values.at("tf"), result.points[0].values.at("tf"));
  }
  EXPECT_GT(results[1].points[0].values.at("tphl"), results[0].points[0].values.at("tphl"));

  auto cached = runner.run_all(decks);
  for (size_t d = 0; d < cached.size(); ++d) {
    EXPECT_TRUE(cached[d].from_cache) << cached[d].name;
    for (size_t p = 0; p < 2; ++p) EXPECT_EQ(cached[d].points[p].values, results[d].points[p].values);
  }
}

TEST(SpiceRunner, SessionTimeOnOneWorker) {
  Scratch scratch("timing");
  probearc::spice::Setup setup = make_setup(scratch, 1);
  setup.cache_dir.clear();
  Runner runner(setup);
  std::vector<Deck> decks;
  for (int i = 0; i < 4; ++i) decks.push_back(inverter_deck("inv_" + std::to_string(i), (5 + i) * 1e-15, 20e-15));

  auto start = std::chrono::steady_clock::now();
  auto results = runner.run_all(decks);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  std::cout << "inverter deck: " << seconds / decks.size() << " s per session (two transients)\n";
  for (const auto& result : results) {
    EXPECT_FALSE(result.from_cache);
    for (const auto& point : result.points) EXPECT_TRUE(point.ok) << point.error;
  }
}

TEST(SpiceRunner, FailingSessionFailsEveryPointAndIsNotCached) {
  Scratch scratch("exit_status");
  Runner runner(make_setup(scratch, 1));
  Deck deck = inverter_deck("inv_unknown", 5e-15, 20e-15);
  size_t instance = deck.text.find("sg13g2_inv_1\nCL");
  ASSERT_NE(instance, std::string::npos);
  deck.text.replace(instance, 12, "sg13g2_inv_9");

  DeckResult first = runner.run(deck);
  for (const auto& point : first.points) {
    EXPECT_FALSE(point.ok);
    EXPECT_TRUE(point.values.empty());
    EXPECT_NE(point.error.find("status 1"), std::string::npos) << point.error;
    EXPECT_NE(point.error.find(first.log_path), std::string::npos) << point.error;
  }
  EXPECT_FALSE(runner.run(deck).from_cache);
}

TEST(SpiceRunner, CacheCanBeDisabled) {
  Scratch scratch("no_cache");
  probearc::spice::Setup setup = make_setup(scratch, 1);
  setup.cache_dir.clear();
  Runner runner(setup);
  Deck deck{"random", read_template(case_path("random.sp")), {Point{"p1", {}, 1e-3, {"r"}}}, {}};
  ASSERT_TRUE(runner.run(deck).points[0].ok);
  EXPECT_FALSE(runner.run(deck).from_cache);
  EXPECT_FALSE(fs::exists(scratch / "cache"));
}

// REFUSED INPUTS
TEST(SpiceRunner, GarbledSetupThrows) {
  Scratch scratch("setup");
  probearc::spice::Setup no_workers = make_setup(scratch, 0);
  EXPECT_THROW(Runner{no_workers}, Error);

  probearc::spice::Setup no_ngspice = make_setup(scratch, 1);
  no_ngspice.ngspice = scratch / "absent/ngspice";
  EXPECT_THROW(Runner{no_ngspice}, Error);

  probearc::spice::Setup no_kit = make_setup(scratch, 1);
  no_kit.pdk = "nokit";
  EXPECT_THROW(Runner{no_kit}, Error);

  probearc::spice::Setup no_run_root = make_setup(scratch, 1);
  no_run_root.run_root.clear();
  EXPECT_THROW(Runner{no_run_root}, Error);
}

TEST(SpiceRunner, GarbledDeckThrows) {
  Scratch scratch("decks");
  Runner runner(make_setup(scratch, 2));
  Deck deck = inverter_deck("inv", 5e-15, 20e-15);

  Deck bad_name = deck;
  bad_name.name = "../inv";
  EXPECT_THROW(runner.run(bad_name), Error);
  bad_name.name = "-b";
  EXPECT_THROW(runner.run(bad_name), Error);

  Deck no_points = deck;
  no_points.points.clear();
  EXPECT_THROW(runner.run(no_points), Error);

  EXPECT_THROW(runner.run(deck, 2), Error);
  EXPECT_THROW(runner.run(deck, -1), Error);
  EXPECT_THROW(runner.run_all({deck, deck}), Error);
}

// The same bytes under another deck name are the same session.
TEST(SpiceRunner, RenamedDeckWithEqualBytesComesFromTheCache) {
  Scratch scratch("renamed");
  Runner runner(make_setup(scratch, 1));
  auto first = runner.run(inverter_deck("inv_first", 5e-15, 20e-15));
  ASSERT_FALSE(first.from_cache);
  auto second = runner.run(inverter_deck("inv_second", 5e-15, 20e-15));
  EXPECT_TRUE(second.from_cache);
  EXPECT_EQ(second.points.at(0).values, first.points.at(0).values);
  auto other = runner.run(inverter_deck("inv_third", 6e-15, 20e-15));
  EXPECT_FALSE(other.from_cache);
}
