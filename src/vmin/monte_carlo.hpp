#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "device/devices.hpp"
#include "netlist/netlist.hpp"
#include "vmin/search.hpp"
#include "vmin/vmin.hpp"
#include "vmin/worst_sample.hpp"

namespace probearc::vmin {

// VARIATION OF A CORNER
// At tt, global variation and mismatch together: mos_tt_stat with its include
// of the plain model file replaced by the kit's two mismatch model files. At
// the other corners, the corner's own mismatch section, the corner being the
// global shift. The section is written into the run folder on every run.
struct Variation {
  std::string file;                           // name beside the deck
  std::string text;
  std::string section;                        // what it came from
  std::string carries;                        // for the report
  bool global = false;
};
Variation corner_variation(const Corner& corner);

// Throws unless the text includes sg13g2_moslv_stat.lib once and
// sg13g2_moslv_mod.lib exactly once
std::string derive_global_and_mismatch(const std::string& stat_section, const std::string& label);

// ONE SAMPLE
struct SampleResult {
  long seed = 0;
  double vt_n1 = 0, vt_n2 = 0, vt_p1 = 0, vt_p2 = 0;   // V, Vt,sat of the reference pairs
  std::vector<Search> arcs;                   // in the order of CellSamples::arcs
  std::string key;                            // cache key of the sample's deck
  int queries = 0, queries_run = 0;
  double seconds = 0;
};

struct ArcName {
  std::string related_pin, output, timing_type, when;
};

struct CellSamples {
  std::string cell, corner;
  Variation variation;
  std::vector<ArcName> arcs;
  std::vector<SampleResult> samples;          // in seed order, whatever the workers
  double seconds = 0;
};

// Sample k is seed first_seed + k. Every arc is bisected from [50 mV, VDD]
// with the nominal judge, VDD changed with `alter` in the sample's session.
CellSamples run_samples(const Corner& corner, const netlist::Cell& cell, int count, long first_seed,
                        const Options& options);

// STATISTICS OF ONE ARC
struct ArcSpread {
  int found = 0;                              // samples with a Vmin
  std::vector<std::string> problems;          // of samples without one
  double mean = 0, sigma = 0, maximum = 0;
  long worst_seed = 0;
};
ArcSpread arc_spread(const CellSamples& samples, std::size_t arc);

// PAIR TEST
// Chi-square quantile by the Wilson-Hilferty approximation
double chi_square_quantile(double probability, int degrees);

struct RatioBound {
  double ratio = 0, low = 0, high = 0;
  bool pass() const { return ratio >= low && ratio <= high; }
};

// Within each sample the two devices of a pair differ by mismatch only, so
// the variance of their difference must be twice the single-device mismatch
// variance; the variance of their mean must be the global variance plus half
// the mismatch variance. Each reference is a variance with its own sample
// count, and the 99% bounds of both counts are combined.
struct PairTest {
  RatioBound difference, mean;
  bool pass() const { return difference.pass() && mean.pass(); }
};
PairTest pair_test(const std::vector<double>& first, const std::vector<double>& second, double mismatch_variance,
                   int mismatch_count, double global_variance, int global_count);

nlohmann::json to_json(const CellSamples& samples);
CellSamples cell_samples_from_json(const nlohmann::json& json);

}  // namespace probearc::vmin
