#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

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

std::string pdk_root() {
  return probearc::pdk_root();
}

std::string kit_netlist() {
  return pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw std::runtime_error(path + " cannot be read");
  std::ostringstream text;
  text << in.rdbuf();
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::binary | std::ios::trunc);
  out << text;
  if (!out) throw std::runtime_error(path + " cannot be written");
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

Setup make_setup(const Scratch& scratch, std::vector<std::string> extra = {}) {
  Setup setup;
  setup.run_root = scratch / "runs";
  setup.cache_dir = scratch / "cache";
  setup.spiceinit_extra = std::move(extra);
  return setup;
}

Deck random_deck() {
  return Deck{"random", read_template(case_path("random.sp")), {Point{"p1", {}, 1e-3, {"r"}}}, {}};
}

Deck inverter_deck(const std::string& netlist) {
  std::string text = render(read_template(case_path("inv_1.sp")),
                            {{"netlist", netlist}, {"load_p1", "5f"}, {"load_p2", "20f"}}, "inv_1.sp");
  return Deck{"inv_1",
              text,
              {Point{"p1", {{"load", 5e-15}}, 1e-3, {"tphl", "tf"}},
               Point{"p2", {{"load", 20e-15}}, 1e-3, {"tphl", "tf"}}},
              {netlist}};
}

}  // namespace

// SEEDS
TEST(SpiceCache, TwoSeedsGiveTwoKeys) {
  Scratch scratch("seed_keys");
  Runner first(make_setup(scratch, {"set rndseed=1"}));
  Runner second(make_setup(scratch, {"set rndseed=2"}));
  Runner again(make_setup(scratch, {"set rndseed=1"}));
  Deck deck = random_deck();

  std::string key = cache_key(first.setup(), deck, first.spiceinit_text());
  EXPECT_EQ(key.size(), 64u);
  EXPECT_NE(key, cache_key(second.setup(), deck, second.spiceinit_text()));
  EXPECT_EQ(key, cache_key(again.setup(), deck, again.spiceinit_text()));
}

TEST(SpiceCache, TwoSeedsGiveTwoValues) {
  Scratch scratch("seed_values");
  Deck deck = random_deck();
  auto run_with = [&](const std::string& seed) {
    Runner runner(make_setup(scratch, {"set rndseed=" + seed}));
    return runner.run(deck);
  };

  DeckResult one = run_with("1");
  DeckResult two = run_with("2");
  DeckResult one_again = run_with("1");
  ASSERT_TRUE(one.points[0].ok) << one.points[0].error;
  ASSERT_TRUE(two.points[0].ok) << two.points[0].error;
  EXPECT_FALSE(one.from_cache);
  EXPECT_FALSE(two.from_cache);
  EXPECT_NE(one.points[0].values.at("r"), two.points[0].values.at("r"));

  EXPECT_TRUE(one_again.from_cache);
  EXPECT_EQ(one_again.points[0].values.at("r"), one.points[0].values.at("r"));
}

// INCLUDED FILES
TEST(SpiceCache, EditedNetlistCopyMissesCache) {
  Scratch scratch("netlist_copy");
  std::string copy = scratch / "cells.spice";
  fs::copy_file(kit_netlist(), copy);
  Runner runner(make_setup(scratch));
  Deck deck = inverter_deck(copy);

  DeckResult before = runner.run(deck);
  ASSERT_TRUE(before.points[1].ok) << before.points[1].error;
  EXPECT_FALSE(before.from_cache);
  EXPECT_TRUE(runner.run(deck).from_cache);
  std::string key = cache_key(runner.setup(), deck, runner.spiceinit_text());

  // Widen the inverter's nFET in the copy, its path unchanged.
  std::string text = read_text(copy);
  size_t cell = text.find(".subckt sg13g2_inv_1 ");
  ASSERT_NE(cell, std::string::npos);
  size_t width = text.find("w=740.00n", cell);
  ASSERT_NE(width, std::string::npos);
  text.replace(width, 9, "w=1.48u");
  write_text(copy, text);

  EXPECT_NE(cache_key(runner.setup(), deck, runner.spiceinit_text()), key);
  DeckResult after = runner.run(deck);
  ASSERT_TRUE(after.points[1].ok) << after.points[1].error;
  EXPECT_FALSE(after.from_cache);
  EXPECT_LT(after.points[1].values.at("tphl"), before.points[1].values.at("tphl"));
}

TEST(SpiceCache, FileNestedInLibrarySectionIsInKey) {
  Scratch scratch("nested");
  write_text(scratch / "corner.lib", ".lib typical\n.include inner.lib\n.endl typical\n.lib slow\n.include other.lib\n.endl slow\n");
  write_text(scratch / "inner.lib", ".param vdd_value=1.2\n");
  Runner runner(make_setup(scratch));
  Deck deck = random_deck();
  deck.text = ".lib " + (scratch / "corner.lib") + " typical\n" + deck.text;

  std::string key = cache_key(runner.setup(), deck, runner.spiceinit_text());
  write_text(scratch / "inner.lib", ".param vdd_value=1.1\n");
  EXPECT_NE(cache_key(runner.setup(), deck, runner.spiceinit_text()), key);
}

TEST(SpiceCache, PathAloneIsNotInKey) {
  Scratch scratch("paths");
  fs::copy_file(case_path("random.sp"), scratch / "a.sp");
  fs::copy_file(case_path("random.sp"), scratch / "b.sp");
  Runner runner(make_setup(scratch));
  Deck first = random_deck();
  Deck second = random_deck();
  first.reads = {scratch / "a.sp"};
  second.reads = {scratch / "b.sp"};
  EXPECT_EQ(cache_key(runner.setup(), first, runner.spiceinit_text()),
            cache_key(runner.setup(), second, runner.spiceinit_text()));
}

TEST(SpiceCache, MissingFileThrows) {
  Scratch scratch("missing");
  Runner runner(make_setup(scratch));

  Deck unknown_library = random_deck();
  unknown_library.text = ".lib nofile.lib mos_tt\n" + unknown_library.text;
  EXPECT_THROW(cache_key(runner.setup(), unknown_library, runner.spiceinit_text()), Error);

  Deck unknown_section = random_deck();
  unknown_section.text = ".lib cornerMOSlv.lib mos_xx\n" + unknown_section.text;
  EXPECT_THROW(cache_key(runner.setup(), unknown_section, runner.spiceinit_text()), Error);

  Deck unknown_read = random_deck();
  unknown_read.reads = {scratch / "absent.spice"};
  EXPECT_THROW(cache_key(runner.setup(), unknown_read, runner.spiceinit_text()), Error);

  EXPECT_THROW(cache_key(runner.setup(), random_deck(), runner.spiceinit_text() + "osdi 'absent.osdi'\n"), Error);
}

// RECORDS
TEST(SpiceCache, GarbledRecordIsAMiss) {
  Scratch scratch("garbled");
  Runner runner(make_setup(scratch));
  Deck deck = random_deck();
  std::string key = cache_key(runner.setup(), deck, runner.spiceinit_text());
  std::string record = (scratch / "cache") + "/" + key.substr(0, 2) + "/" + key + ".json";

  DeckResult first = runner.run(deck);
  ASSERT_TRUE(first.points[0].ok) << first.points[0].error;
  ASSERT_TRUE(fs::exists(record));

  write_text(record, "{\"key\": \"" + key + "\", \"deck\": \"random\", \"points\": [");
  DeckResult garbled = runner.run(deck);
  EXPECT_FALSE(garbled.from_cache);
  ASSERT_TRUE(garbled.points[0].ok) << garbled.points[0].error;
  EXPECT_TRUE(runner.run(deck).from_cache);
}

TEST(SpiceCache, RecordForAnotherKeyIsAMiss) {
  Scratch scratch("other_key");
  Runner runner(make_setup(scratch));
  Deck deck = random_deck();
  std::string key = cache_key(runner.setup(), deck, runner.spiceinit_text());
  std::string record = (scratch / "cache") + "/" + key.substr(0, 2) + "/" + key + ".json";

  ASSERT_TRUE(runner.run(deck).points[0].ok);
  std::string text = read_text(record);
  text.replace(text.find(key), key.size(), std::string(64, '0'));
  write_text(record, text);
  EXPECT_FALSE(runner.run(deck).from_cache);
}

TEST(SpiceCache, RecordWithoutAResultIsAMiss) {
  Scratch scratch("short_record");
  Runner runner(make_setup(scratch));
  Deck deck = random_deck();
  std::string key = cache_key(runner.setup(), deck, runner.spiceinit_text());
  std::string record = (scratch / "cache") + "/" + key.substr(0, 2) + "/" + key + ".json";

  ASSERT_TRUE(runner.run(deck).points[0].ok);
  write_text(record, "{\"key\": \"" + key + "\", \"deck\": \"random\", \"points\": [{\"tag\": \"p1\", \"values\": {}}]}");
  EXPECT_FALSE(runner.run(deck).from_cache);
}
