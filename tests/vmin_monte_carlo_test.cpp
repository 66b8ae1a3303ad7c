#include <cmath>
#include <filesystem>
#include <random>
#include <set>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.hpp"
#include "common/pdk.hpp"
#include "common/statistics.hpp"
#include "common/text.hpp"
#include "device/devices.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"
#include "vmin/monte_carlo.hpp"

using namespace probearc;
using namespace probearc::vmin;
namespace fs = std::filesystem;

namespace {

std::string stat_section() {
  return spice::library_section(pdk_root() + "/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib", "mos_tt_stat");
}

bool is_include_of(const std::string& line, const std::string& file) {
  auto words = split_words(line);
  return words.size() == 2 && (words[0] == ".include" || words[0] == ".INCLUDE") && words[1] == file;
}

std::string without_lines_of(const std::string& text, const std::string& file) {
  std::string kept;
  for (const auto& line : split_lines(text))
    if (!is_include_of(line, file)) kept += line + "\n";
  return kept;
}

double sample_variance(const std::vector<double>& values) {
  double mean = 0;
  for (double value : values) mean += value;
  mean /= values.size();
  double squares = 0;
  for (double value : values) squares += (value - mean) * (value - mean);
  return squares / (values.size() - 1);
}

// Deviations from the mean scaled so the sample variance is `target`
std::vector<double> with_variance(std::vector<double> values, double target) {
  double mean = 0;
  for (double value : values) mean += value;
  mean /= values.size();
  double scale = std::sqrt(target / sample_variance(values));
  for (double& value : values) value = mean + scale * (value - mean);
  return values;
}

struct Pairs {
  std::vector<double> first, second;
};

// Vt of two devices a sample: one shared global draw, one mismatch draw each
Pairs draw_pairs(double global_sigma, double first_mismatch, double second_mismatch, unsigned seed) {
  std::mt19937 engine(seed);
  std::normal_distribution<double> normal(0.0, 1.0);
  Pairs pairs;
  for (int k = 0; k < 200; ++k) {
    double shared = 0.35 + global_sigma * normal(engine);
    pairs.first.push_back(shared + first_mismatch * normal(engine));
    pairs.second.push_back(shared + second_mismatch * normal(engine));
  }
  return pairs;
}

// Pairs whose difference and mean have exactly the given sample variances
Pairs controlled_pairs(double difference_variance, double mean_variance) {
  std::mt19937 engine(29);
  std::normal_distribution<double> normal(0.0, 1.0);
  std::vector<double> difference, mean;
  for (int k = 0; k < 200; ++k) {
    difference.push_back(normal(engine));
    mean.push_back(0.35 + normal(engine));
  }
  difference = with_variance(difference, difference_variance);
  mean = with_variance(mean, mean_variance);
  Pairs pairs;
  for (std::size_t k = 0; k < difference.size(); ++k) {
    pairs.first.push_back(mean[k] + 0.5 * difference[k]);
    pairs.second.push_back(mean[k] - 0.5 * difference[k]);
  }
  return pairs;
}

Search found_at(double vmin) {
  Search search;
  search.first_low = kLowest;
  search.first_high = 1.2;
  search.low = vmin - 0.0015;
  search.high = vmin;
  return search;
}

Search failed_with(const std::string& problem, double high) {
  Search search = found_at(high);
  search.problem = problem;
  return search;
}

// Two arcs a sample; the second arc always sits 10 mV below the first
CellSamples hand_made(const std::vector<double>& first_arc, const std::vector<long>& seeds) {
  CellSamples samples;
  samples.cell = "sg13g2_nand2_1";
  samples.corner = "tt";
  samples.arcs = {{"A", "Y", "combinational", ""}, {"B", "Y", "combinational", ""}};
  for (std::size_t k = 0; k < first_arc.size(); ++k) {
    SampleResult sample;
    sample.seed = seeds[k];
    sample.arcs = {found_at(first_arc[k]), found_at(first_arc[k] - 0.010)};
    samples.samples.push_back(sample);
  }
  return samples;
}

class Scratch {
 public:
  explicit Scratch(const std::string& name)
      : path_(fs::temp_directory_path() / ("probearc_vmin_mc_" + name + "_" + std::to_string(::getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~Scratch() {
    std::error_code code;
    fs::remove_all(path_, code);
  }
  std::string path(const std::string& below) const { return (path_ / below).string(); }

 private:
  fs::path path_;
};

Options options_in(const std::string& folder, int workers) {
  Options options;
  options.decks_dir = std::string(PROBEARC_SOURCE_DIR) + "/decks";
  options.out_dir = folder;
  options.netlist = netlist::default_netlist_path();
  options.workers = workers;
  options.cache = false;
  return options;
}

CellSamples inverter_samples(int count, long first_seed, const Options& options) {
  auto cell = netlist::read_cell(options.netlist, "sg13g2_inv_1");
  return run_samples(device::process_corner("tt"), cell, count, first_seed, options);
}

void expect_same_search(const Search& left, const Search& right, const std::string& where) {
  EXPECT_EQ(left.low, right.low) << where;
  EXPECT_EQ(left.high, right.high) << where;
  EXPECT_EQ(left.problem, right.problem) << where;
  ASSERT_EQ(left.steps.size(), right.steps.size()) << where;
  for (std::size_t k = 0; k < left.steps.size(); ++k) {
    EXPECT_EQ(left.steps[k].vdd, right.steps[k].vdd) << where << ", step " << k;
    EXPECT_EQ(left.steps[k].pass, right.steps[k].pass) << where << ", step " << k;
  }
}

void expect_same_sample(const SampleResult& left, const SampleResult& right) {
  std::string where = "seed " + std::to_string(left.seed);
  EXPECT_EQ(left.seed, right.seed);
  EXPECT_EQ(left.vt_n1, right.vt_n1) << where;
  EXPECT_EQ(left.vt_n2, right.vt_n2) << where;
  EXPECT_EQ(left.vt_p1, right.vt_p1) << where;
  EXPECT_EQ(left.vt_p2, right.vt_p2) << where;
  EXPECT_EQ(left.key, right.key) << where;
  ASSERT_EQ(left.arcs.size(), right.arcs.size()) << where;
  for (std::size_t a = 0; a < left.arcs.size(); ++a) expect_same_search(left.arcs[a], right.arcs[a], where);
}

}  // namespace

// DERIVED SECTION
TEST(VminVariation, DerivedSectionSwapsThePlainInclude) {
  std::string section = stat_section();
  std::string derived = derive_global_and_mismatch(section, "mos_tt_stat");

  int stat = 0, mismatch = 0, mod_mismatch = 0, plain = 0;
  for (const auto& line : split_lines(derived)) {
    stat += is_include_of(line, "sg13g2_moslv_stat.lib");
    mismatch += is_include_of(line, "sg13g2_moslv_mismatch.lib");
    mod_mismatch += is_include_of(line, "sg13g2_moslv_mod_mismatch.lib");
    plain += is_include_of(line, "sg13g2_moslv_mod.lib");
  }
  EXPECT_EQ(stat, 1);
  EXPECT_EQ(mismatch, 1);
  EXPECT_EQ(mod_mismatch, 1);
  EXPECT_EQ(plain, 0);

  std::string kept = without_lines_of(without_lines_of(derived, "sg13g2_moslv_mismatch.lib"), "sg13g2_moslv_mod_mismatch.lib");
  EXPECT_EQ(kept, without_lines_of(section, "sg13g2_moslv_mod.lib"));
  EXPECT_NE(kept.find("sg13g2_lv_pmos_muew_norm"), std::string::npos);
}

TEST(VminVariation, DerivedSectionRefusesMissingOrRepeatedIncludes) {
  std::string section = stat_section();
  std::string no_plain = without_lines_of(section, "sg13g2_moslv_mod.lib");
  std::string no_stat = without_lines_of(section, "sg13g2_moslv_stat.lib");
  EXPECT_THROW(derive_global_and_mismatch(no_plain, "no plain include"), Error);
  EXPECT_THROW(derive_global_and_mismatch(section + "  .include sg13g2_moslv_mod.lib\n", "plain twice"), Error);
  EXPECT_THROW(derive_global_and_mismatch(no_stat, "no stat include"), Error);
  EXPECT_THROW(derive_global_and_mismatch("", "empty"), Error);
}

// VARIATION OF EACH CORNER
TEST(VminVariation, TypicalCarriesGlobalOtherCornersTheirOwnMismatch) {
  Variation typical = corner_variation(device::process_corner("tt"));
  EXPECT_TRUE(typical.global);
  EXPECT_EQ(typical.section, "mos_tt_stat");
  EXPECT_NE(typical.carries.find("mos_tt_stat"), std::string::npos) << typical.carries;
  EXPECT_NE(typical.text.find("sg13g2_moslv_mod_mismatch.lib"), std::string::npos);

  for (std::string name : {"ss", "ff", "fs", "sf"}) {
    Variation variation = corner_variation(device::process_corner(name));
    std::string section = "mos_" + name + "_mismatch";
    EXPECT_FALSE(variation.global) << name;
    EXPECT_EQ(variation.section, section);
    EXPECT_NE(variation.carries.find(section), std::string::npos) << variation.carries;
    EXPECT_NE(variation.text.find("sg13g2_moslv_mismatch.lib"), std::string::npos) << name;
    EXPECT_EQ(variation.text.find("sg13g2_moslv_stat.lib"), std::string::npos) << name;
  }
}

// CHI-SQUARE QUANTILE
// Reference values from the standard chi-square table
TEST(VminChiSquare, QuantilesMatchTheTable) {
  EXPECT_NEAR(chi_square_quantile(0.005, 100), 67.328, 0.3);
  EXPECT_NEAR(chi_square_quantile(0.025, 100), 74.222, 0.3);
  EXPECT_NEAR(chi_square_quantile(0.975, 100), 129.561, 0.3);
  EXPECT_NEAR(chi_square_quantile(0.995, 100), 140.169, 0.3);
  EXPECT_NEAR(chi_square_quantile(0.975, 10), 20.483, 0.2);
}

TEST(VminChiSquare, BadArgumentsThrow) {
  EXPECT_THROW(chi_square_quantile(0.0, 100), Error);
  EXPECT_THROW(chi_square_quantile(1.0, 100), Error);
  EXPECT_THROW(chi_square_quantile(0.5, 0), Error);
  EXPECT_THROW(chi_square_quantile(NAN, 100), Error);
}

// PAIR TEST
namespace {
constexpr double kGlobal = 0.030;             // V, sigma shared by a pair
constexpr double kMismatch = 0.010;           // V, sigma of each device
constexpr int kReferenceCount = 100000;
}  // namespace

TEST(VminPairTest, TrueVariancesPass) {
  Pairs pairs = draw_pairs(kGlobal, kMismatch, kMismatch, 41);
  PairTest test = pair_test(pairs.first, pairs.second, kMismatch * kMismatch, kReferenceCount, kGlobal * kGlobal,
                            kReferenceCount);
  EXPECT_TRUE(test.difference.pass()) << test.difference.ratio;
  EXPECT_TRUE(test.mean.pass()) << test.mean.ratio;
  EXPECT_TRUE(test.pass());
}

TEST(VminPairTest, LostMismatchFailsTheDifference) {
  Pairs pairs = draw_pairs(kGlobal, kMismatch, kMismatch, 41);
  PairTest test = pair_test(pairs.first, pairs.first, kMismatch * kMismatch, kReferenceCount, kGlobal * kGlobal,
                            kReferenceCount);
  EXPECT_EQ(test.difference.ratio, 0.0);
  EXPECT_FALSE(test.difference.pass());
  EXPECT_FALSE(test.pass());
}

TEST(VminPairTest, LostGlobalFailsTheMean) {
  Pairs pairs = draw_pairs(0.0, kMismatch, kMismatch, 43);
  PairTest test = pair_test(pairs.first, pairs.second, kMismatch * kMismatch, kReferenceCount, kGlobal * kGlobal,
                            kReferenceCount);
  EXPECT_TRUE(test.difference.pass()) << test.difference.ratio;
  EXPECT_FALSE(test.mean.pass()) << test.mean.ratio;
  EXPECT_LT(test.mean.ratio, test.mean.low);
  EXPECT_FALSE(test.pass());
}

TEST(VminPairTest, DoubledMismatchFailsAboveTheBound) {
  Pairs pairs = draw_pairs(kGlobal, 2 * kMismatch, 2 * kMismatch, 47);
  PairTest test = pair_test(pairs.first, pairs.second, kMismatch * kMismatch, kReferenceCount, kGlobal * kGlobal,
                            kReferenceCount);
  EXPECT_FALSE(test.difference.pass()) << test.difference.ratio;
  EXPECT_GT(test.difference.ratio, test.difference.high);
}

TEST(VminPairTest, JustInsideAndJustPastEachBound) {
  const double mismatch = kMismatch * kMismatch, global = kGlobal * kGlobal;
  const double difference_unit = 2 * mismatch, mean_unit = global + mismatch / 2;
  auto test_of = [&](double difference_ratio, double mean_ratio) {
    Pairs pairs = controlled_pairs(difference_ratio * difference_unit, mean_ratio * mean_unit);
    return pair_test(pairs.first, pairs.second, mismatch, kReferenceCount, global, kReferenceCount);
  };
  PairTest bounds = test_of(1.0, 1.0);
  ASSERT_TRUE(bounds.pass());
  ASSERT_LT(bounds.difference.low, 1.0);
  ASSERT_GT(bounds.difference.high, 1.0);

  const double inside = 1e-4;
  EXPECT_TRUE(test_of(bounds.difference.high * (1 - inside), 1.0).difference.pass());
  EXPECT_FALSE(test_of(bounds.difference.high * (1 + inside), 1.0).difference.pass());
  EXPECT_TRUE(test_of(bounds.difference.low * (1 + inside), 1.0).difference.pass());
  EXPECT_FALSE(test_of(bounds.difference.low * (1 - inside), 1.0).difference.pass());

  EXPECT_TRUE(test_of(1.0, bounds.mean.high * (1 - inside)).mean.pass());
  EXPECT_FALSE(test_of(1.0, bounds.mean.high * (1 + inside)).mean.pass());
  EXPECT_TRUE(test_of(1.0, bounds.mean.low * (1 + inside)).mean.pass());
  EXPECT_FALSE(test_of(1.0, bounds.mean.low * (1 - inside)).mean.pass());
}

TEST(VminPairTest, BadInputsThrow) {
  Pairs pairs = draw_pairs(kGlobal, kMismatch, kMismatch, 41);
  const double mismatch = kMismatch * kMismatch, global = kGlobal * kGlobal;
  std::vector<double> shorter(pairs.second.begin(), pairs.second.end() - 1);
  EXPECT_THROW(pair_test(pairs.first, shorter, mismatch, kReferenceCount, global, kReferenceCount), Error);
  EXPECT_THROW(pair_test({0.35, 0.36}, {0.34, 0.37}, mismatch, kReferenceCount, global, kReferenceCount), Error);
  EXPECT_THROW(pair_test(pairs.first, pairs.second, 0.0, kReferenceCount, global, kReferenceCount), Error);
  EXPECT_THROW(pair_test(pairs.first, pairs.second, -mismatch, kReferenceCount, global, kReferenceCount), Error);
  EXPECT_THROW(pair_test(pairs.first, pairs.second, mismatch, kReferenceCount, 0.0, kReferenceCount), Error);
  EXPECT_THROW(pair_test(pairs.first, pairs.second, mismatch, kReferenceCount, -global, kReferenceCount), Error);
  std::vector<double> garbled = pairs.first;
  garbled[5] = NAN;
  EXPECT_THROW(pair_test(garbled, pairs.second, mismatch, kReferenceCount, global, kReferenceCount), Error);
}

// SPREAD OF ONE ARC
TEST(VminArcSpread, MeanSigmaAndMaximumInBothOrders) {
  for (const auto& order : {std::vector<double>{0.180, 0.120, 0.150}, std::vector<double>{0.120, 0.150, 0.180}}) {
    std::vector<long> seeds{11, 12, 13};
    CellSamples samples = hand_made(order, seeds);
    ArcSpread spread = arc_spread(samples, 0);
    long expected_seed = order.front() > order.back() ? 11 : 13;
    EXPECT_EQ(spread.found, 3);
    EXPECT_TRUE(spread.problems.empty());
    EXPECT_NEAR(spread.mean, 0.150, 1e-12);
    EXPECT_NEAR(spread.sigma, 0.030, 1e-12);
    EXPECT_EQ(spread.maximum, 0.180);
    EXPECT_EQ(spread.worst_seed, expected_seed);

    ArcSpread second = arc_spread(samples, 1);
    EXPECT_NEAR(second.maximum, 0.170, 1e-12);
    EXPECT_EQ(second.worst_seed, expected_seed);
  }
}

TEST(VminArcSpread, SampleWithAProblemIsLeftOut) {
  CellSamples samples = hand_made({0.120, 0.150, 0.140}, {21, 22, 23});
  samples.samples[1].arcs[0] = failed_with("fails at the upper end 1200.0 mV", 1.2);
  ArcSpread spread = arc_spread(samples, 0);
  EXPECT_EQ(spread.found, 2);
  ASSERT_EQ(spread.problems.size(), 1u);
  EXPECT_NE(spread.problems[0].find("seed 22"), std::string::npos) << spread.problems[0];
  EXPECT_NE(spread.problems[0].find("fails at the upper end"), std::string::npos) << spread.problems[0];
  EXPECT_NEAR(spread.mean, 0.130, 1e-12);
  EXPECT_NEAR(spread.sigma, std::sqrt(0.0002), 1e-12);
  EXPECT_EQ(spread.maximum, 0.140);
  EXPECT_EQ(spread.worst_seed, 23);
}

TEST(VminArcSpread, NoSampleFound) {
  CellSamples samples = hand_made({0.120, 0.150}, {31, 32});
  for (auto& sample : samples.samples) sample.arcs[0] = failed_with("passes at the lower end 50.0 mV", 0.05);
  ArcSpread spread = arc_spread(samples, 0);
  EXPECT_EQ(spread.found, 0);
  EXPECT_EQ(spread.problems.size(), 2u);
  EXPECT_EQ(arc_spread(samples, 1).found, 2);
}

// REPORT HISTOGRAM
TEST(VminReportHistogram, EdgesOpenLastBinAndBadValues) {
  const std::vector<double> edges{-100, 0, 100, 200, 300, 400, 500, 600, 700, 800};
  auto counts = histogram({100.0}, edges).counts;
  ASSERT_EQ(counts.size(), edges.size() - 1);
  EXPECT_EQ(counts[2], 1) << "a value on an edge belongs to the bin that starts there";
  EXPECT_EQ(counts[1], 0);

  counts = histogram({-100.0, 800.0, 5000.0}, edges).counts;
  EXPECT_EQ(counts.front(), 1);
  EXPECT_EQ(counts.back(), 2);

  EXPECT_THROW(histogram({NAN}, edges), Error);
  EXPECT_THROW(histogram({INFINITY}, edges), Error);
  EXPECT_THROW(histogram({-INFINITY}, edges), Error);
  EXPECT_THROW(histogram({-100.5}, edges), Error);
}

// SAMPLES IN NGSPICE
TEST(VminSamples, InverterSamplesAtTypical) {
  Scratch scratch("samples");
  CellSamples result = inverter_samples(3, 7, options_in(scratch.path("run"), 2));
  EXPECT_TRUE(result.variation.global);
  EXPECT_EQ(result.variation.section, "mos_tt_stat");
  ASSERT_EQ(result.samples.size(), 3u);
  ASSERT_EQ(result.arcs.size(), 1u);

  std::set<std::string> keys;
  for (std::size_t k = 0; k < result.samples.size(); ++k) {
    const auto& sample = result.samples[k];
    EXPECT_EQ(sample.seed, 7 + static_cast<long>(k));
    ASSERT_EQ(sample.arcs.size(), result.arcs.size());
    for (const auto& search : sample.arcs) EXPECT_TRUE(search.found()) << "seed " << sample.seed << ": " << search.problem;
    for (double vt : {sample.vt_n1, sample.vt_n2, sample.vt_p1, sample.vt_p2}) {
      EXPECT_TRUE(std::isfinite(vt)) << "seed " << sample.seed;
      EXPECT_GT(vt, 0.2) << "seed " << sample.seed;
      EXPECT_LT(vt, 0.6) << "seed " << sample.seed;
    }
    // Mismatch draws per instance
    EXPECT_NE(sample.vt_n1, sample.vt_n2) << "seed " << sample.seed;
    EXPECT_NE(sample.vt_p1, sample.vt_p2) << "seed " << sample.seed;
    EXPECT_FALSE(sample.key.empty());
    keys.insert(sample.key);
  }
  EXPECT_EQ(keys.size(), 3u);
}

TEST(VminSamples, OneSeedOneSampleOnEveryRun) {
  Scratch scratch("seeds");
  CellSamples first = inverter_samples(2, 7, options_in(scratch.path("from_7"), 2));    // seeds 7 and 8
  CellSamples second = inverter_samples(2, 8, options_in(scratch.path("from_8"), 2));   // seeds 8 and 9
  ASSERT_EQ(first.samples.size(), 2u);
  ASSERT_EQ(second.samples.size(), 2u);
  ASSERT_EQ(first.samples[1].seed, 8);
  ASSERT_EQ(second.samples[0].seed, 8);
  expect_same_sample(first.samples[1], second.samples[0]);

  const auto& seven = first.samples[0];
  const auto& eight = first.samples[1];
  EXPECT_NE(seven.vt_n1, eight.vt_n1);
  EXPECT_NE(seven.vt_n2, eight.vt_n2);
  EXPECT_NE(seven.vt_p1, eight.vt_p1);
  EXPECT_NE(seven.vt_p2, eight.vt_p2);
  EXPECT_NE(seven.key, eight.key);
}

TEST(VminSamples, WorkersDoNotChangeTheSamples) {
  Scratch scratch("workers");
  CellSamples one = inverter_samples(3, 7, options_in(scratch.path("one"), 1));
  CellSamples two = inverter_samples(3, 7, options_in(scratch.path("two"), 2));
  ASSERT_EQ(one.samples.size(), 3u);
  ASSERT_EQ(two.samples.size(), 3u);
  for (std::size_t k = 0; k < one.samples.size(); ++k) expect_same_sample(one.samples[k], two.samples[k]);
}

// JSON
TEST(VminSamplesJson, RoundTripKeepsEverySampleField) {
  CellSamples samples = hand_made({0.1234567890123, 0.0987654321}, {101, 102});
  samples.variation.section = "mos_tt_stat";
  samples.variation.carries = "global variation (mos_tt_stat) and mismatch";
  samples.variation.global = true;
  samples.samples[0].vt_n1 = 0.1 + 0.2;
  samples.samples[0].vt_n2 = 0.3591234567;
  samples.samples[0].vt_p1 = 0.41;
  samples.samples[0].vt_p2 = 1.0 / 3.0;
  samples.samples[0].key = "9f2c";
  samples.samples[1].key = "07ab";
  samples.samples[1].arcs[1] = failed_with("bracket still 4.7 mV wide after 16 steps", 0.1470703125);
  samples.samples[1].queries = 17;
  samples.samples[1].queries_run = 15;

  CellSamples back = cell_samples_from_json(nlohmann::json::parse(to_json(samples).dump()));
  EXPECT_EQ(back.cell, samples.cell);
  EXPECT_EQ(back.corner, samples.corner);
  EXPECT_EQ(back.variation.section, samples.variation.section);
  EXPECT_EQ(back.variation.carries, samples.variation.carries);
  EXPECT_EQ(back.variation.global, samples.variation.global);
  ASSERT_EQ(back.arcs.size(), samples.arcs.size());
  for (std::size_t a = 0; a < back.arcs.size(); ++a) EXPECT_EQ(back.arcs[a].related_pin, samples.arcs[a].related_pin);

  ASSERT_EQ(back.samples.size(), samples.samples.size());
  for (std::size_t k = 0; k < back.samples.size(); ++k) {
    const auto& read = back.samples[k];
    const auto& written = samples.samples[k];
    EXPECT_EQ(read.seed, written.seed);
    EXPECT_EQ(read.vt_n1, written.vt_n1);
    EXPECT_EQ(read.vt_n2, written.vt_n2);
    EXPECT_EQ(read.vt_p1, written.vt_p1);
    EXPECT_EQ(read.vt_p2, written.vt_p2);
    EXPECT_EQ(read.key, written.key);
    EXPECT_EQ(read.queries, written.queries);
    EXPECT_EQ(read.queries_run, written.queries_run);
    ASSERT_EQ(read.arcs.size(), written.arcs.size());
    for (std::size_t a = 0; a < read.arcs.size(); ++a) {
      EXPECT_EQ(read.arcs[a].low, written.arcs[a].low);
      EXPECT_EQ(read.arcs[a].high, written.arcs[a].high);
      EXPECT_EQ(read.arcs[a].problem, written.arcs[a].problem);
    }
  }
  EXPECT_FALSE(back.samples[1].arcs[1].found());
}
