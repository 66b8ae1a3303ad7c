#include <cmath>
#include <filesystem>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.hpp"
#include "device/devices.hpp"
#include "netlist/netlist.hpp"

using namespace probearc;
using namespace probearc::device;
namespace fs = std::filesystem;

namespace {

class Scratch {
 public:
  explicit Scratch(const std::string& name)
      : path_(fs::temp_directory_path() / ("probearc_device_" + name + "_" + std::to_string(::getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~Scratch() {
    std::error_code code;
    fs::remove_all(path_, code);
  }
  std::string path() const { return path_.string(); }

 private:
  fs::path path_;
};

RunOptions options_in(const Scratch& scratch, bool cache) {
  RunOptions options;
  options.decks_dir = std::string(PROBEARC_SOURCE_DIR) + "/decks";
  options.out_dir = scratch.path();
  options.cache = cache;
  return options;
}

}  // namespace

// DR14: with `.option seed` in the deck, one seed gives one sample on every
// run, and two seeds give two samples and two cache keys. The cache is off, so
// every value here comes from its own ngspice session.
TEST(SpreadSeeds, SameSeedSameSampleOtherSeedOtherSampleAndKey) {
  Scratch scratch("seeds");
  auto options = options_in(scratch, false);
  Spread first = global_spread(2, 11, options);    // seeds 11 and 12
  Spread second = global_spread(2, 12, options);   // seeds 12 and 13
  ASSERT_EQ(first.vt_n.size(), 2u);
  ASSERT_EQ(second.keys.size(), 2u);

  EXPECT_EQ(first.vt_n[1], second.vt_n[0]);
  EXPECT_EQ(first.vt_p[1], second.vt_p[0]);
  EXPECT_EQ(first.keys[1], second.keys[0]);

  EXPECT_NE(first.vt_n[0], first.vt_n[1]);
  EXPECT_NE(first.vt_p[0], first.vt_p[1]);
  EXPECT_NE(first.keys[0], first.keys[1]);
  EXPECT_NE(second.vt_n[0], second.vt_n[1]);
}

TEST(SpreadSeeds, MismatchDrawsDifferPerInstanceAndRepeatPerSeed) {
  Scratch scratch("mismatch");
  auto options = options_in(scratch, false);
  Spread first = mismatch_spread(3, 5, options);
  Spread again = mismatch_spread(3, 5, options);
  Spread other = mismatch_spread(3, 6, options);
  EXPECT_EQ(first.vt_n, again.vt_n);
  EXPECT_EQ(first.keys, again.keys);
  EXPECT_NE(first.vt_n[0], first.vt_n[1]);
  EXPECT_NE(first.vt_n[0], other.vt_n[0]);
  EXPECT_NE(first.keys, other.keys);
}

TEST(SpreadSeeds, TooFewSamplesFail) {
  Scratch scratch("few");
  auto options = options_in(scratch, false);
  EXPECT_THROW(global_spread(1, 1, options), Error);
  EXPECT_THROW(mismatch_spread(1, 1, options), Error);
}

// The deck's sweep of one device geometry runs from the sweep template, and
// the nFET and pFET at tt must come out in their own order: a swap of the two
// models or of the current's sign would fail here or in the extraction.
TEST(SweepCorner, InverterAtTtGivesBothReferencesAndTheCellGeometries) {
  Scratch scratch("sweep");
  auto options = options_in(scratch, false);
  auto cell = netlist::read_cell(netlist::default_netlist_path(), "sg13g2_inv_1");
  CornerDevices result = sweep_corner(process_corner("tt"), {cell}, options);
  int references = 0;
  for (const auto& entry : result.devices) {
    references += entry.reference;
    EXPECT_GT(entry.terms.vt_lin, entry.terms.vt_sat) << entry.model;
    EXPECT_GT(entry.terms.n, 1.0) << entry.model;
    EXPECT_LT(entry.terms.n, 2.0) << entry.model;
    ASSERT_EQ(entry.playback.size(), 2u);
    EXPECT_GT(entry.playback[0].simulated, 0);
    EXPECT_LT(entry.playback[1].printed, 0);
  }
  EXPECT_EQ(references, 2);
  EXPECT_EQ(result.sessions, 2);
  check_second_method(result, options);
  EXPECT_EQ(result.second_method.size(), 6u);
}

TEST(SweepCorner, UnknownCornerFails) {
  EXPECT_THROW(process_corner("nokit"), Error);
  EXPECT_THROW(process_corner("TT"), Error);
}

TEST(SecondMethod, JustInsideAndJustPastEachTolerance) {
  EXPECT_NO_THROW(agree(0.4530, 0.4539, kThresholdAgreement, "Vt"));
  EXPECT_THROW(agree(0.4530, 0.4541, kThresholdAgreement, "Vt"), Error);
  EXPECT_THROW(agree(0.4541, 0.4530, kThresholdAgreement, "Vt"), Error);
  EXPECT_NO_THROW(agree_share(0.0929, 0.0845, kSwingAgreement, "SS"));
  EXPECT_THROW(agree_share(0.0931, 0.0845, kSwingAgreement, "SS"), Error);
  EXPECT_THROW(agree_share(0.0759, 0.0845, kSwingAgreement, "SS"), Error);
  EXPECT_THROW(agree(NAN, 0.45, kThresholdAgreement, "Vt"), Error);
  EXPECT_THROW(agree_share(0.08, 0.0, kSwingAgreement, "SS"), Error);
}
