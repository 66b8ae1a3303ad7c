#pragma once

#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "common/corner.hpp"
#include "device/equation.hpp"
#include "device/extraction.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"

namespace probearc::device {

// PROCESS CORNERS
// Device extraction runs at the five process corners of the corner table
// (1.2 V, 25 C); any other name throws, naming them.
Corner process_corner(const std::string& name);

constexpr double kLinearVds = 0.05;
constexpr double kGateStep = 0.001;
constexpr double kPlaybackBelow = 0.1;        // V under the threshold
const Geometry kReference{1e-6, 0.13e-6, 1};

struct RunOptions {
  std::string decks_dir = "decks";
  std::string out_dir = "build";              // runs and cache go below it
  int workers = 1;
  bool cache = true;
};

// SWEEPS AND EXTRACTION
struct Playback {
  double vds = 0, vgs = 0;
  double simulated = 0;                       // ngspice, A
  double predicted = 0;                       // equation (2) with 1 - exp(-Vds/phi_t)
  double printed = 0;                         // equation (2) as printed
};

struct Extracted {
  netlist::Polarity polarity = netlist::Polarity::N;
  std::string model;
  Geometry geometry;
  bool reference = false;
  std::vector<std::string> cells;             // release cells that use it
  Terms terms;
  std::vector<Playback> playback;             // at |Vds| = VDD, then 50 mV
  // Second method, run at the reference devices only
  double fitted_swing = 0;                    // line fit of log10(Id), 0 when not run
};

// One figure by the extraction and by the second method
struct Comparison {
  std::string what;
  double extracted = 0, second = 0;
  double tolerance = 0;                       // V, or a share of the second when `share`
  bool share = false;
};

struct CornerDevices {
  Corner corner;
  std::vector<Extracted> devices;
  std::vector<Comparison> second_method;      // reference devices only
  int sessions = 0, sessions_run = 0;         // sessions_run excludes the cache
  double seconds = 0;
};

// Every geometry of sg13_lv_nmos and sg13_lv_pmos in the cells, and the
// reference device, swept at |Vds| = 50 mV and VDD in one session per model.
CornerDevices sweep_corner(const Corner& corner, const std::vector<netlist::Cell>& cells, const RunOptions& options);

// A sweep as the deck printed it; throws for a missing or garbled value
Sweep sweep_from_values(const std::map<std::string, double>& values, std::size_t points, double step,
                        const std::string& label);
std::vector<std::string> sweep_results(std::size_t points);   // id_0 .. id_<points-1>

// Line-fit window of the second method, relative to Vt,lin
constexpr double kFitFrom = 0.25, kFitTo = 0.10;

// SPREAD OF VT,SAT
struct Spread {
  std::string section;
  long first_seed = 0;
  int samples = 0;
  double mean_n = 0, mean_p = 0;              // V
  double sigma3_n = 0, sigma3_p = 0;          // 3 sigma, V
  double rss = 0;                             // root-sum-square of the two
  std::vector<std::string> keys;              // cache key of every deck
  std::vector<double> vt_n, vt_p;             // every sample, V
  double seconds = 0;
};

// Reference nFETs and pFETs with their own drain sources, their gates on
// nodes gn and gp (gp = -gn), and the `meas` lines that print each one's Vt at
// 100 nA times W/L as `probearc TAG vt_nK` and `vt_pK` while VG sweeps gn
struct ThresholdLines {
  std::string devices, measures;
  std::vector<std::string> results;
};
ThresholdLines threshold_lines(int pairs, double vds, const std::string& tag);

// Global variation draws once per deck, so mos_tt_stat runs one deck a
// sample with seed first_seed + k. Mismatch draws per instance, so
// mos_tt_mismatch runs one deck of `samples` nFET and pFET pairs.
Spread global_spread(int samples, long first_seed, const RunOptions& options);
Spread mismatch_spread(int samples, long seed, const RunOptions& options, const std::string& section = "mos_tt_mismatch");

// Vt of the reference nFET and pFET at |Vds| = vds with the plain section of
// a corner, measured by ngspice's own `meas` in the spread deck: the second
// method for the extracted thresholds.
std::pair<double, double> measured_thresholds(const Corner& corner, double vds, const RunOptions& options);

// Vt,lin and Vt,sat of both reference devices against measured_thresholds
// (within 1 mV), and their swing against the line fit (within 10%). Fills
// second_method, then throws on the first disagreement.
void check_second_method(CornerDevices& devices, const RunOptions& options);
constexpr double kThresholdAgreement = 0.001;
constexpr double kSwingAgreement = 0.10;

// Throws unless |a - b| <= tolerance; the message names both values
void agree(double extracted, double second, double tolerance, const std::string& label);
// Throws unless the two agree within `share` of the second
void agree_share(double extracted, double second, double share, const std::string& label);

// JSON
nlohmann::json to_json(const CornerDevices& devices);
CornerDevices corner_devices_from_json(const nlohmann::json& json);
nlohmann::json to_json(const Spread& spread);
Spread spread_from_json(const nlohmann::json& json);

TermTable term_table(const CornerDevices& devices);

// REPORT
// Equation (1) of the reference nFET and pFET (equal W/L), with n and H the
// mean of the two devices'
EquationTerms reference_equation(const CornerDevices& devices, double sigma_glob, double sigma_mm, int samples);

struct CellEstimates {
  std::string cell;
  std::vector<ArcEstimate> arcs;
};

struct CornerEstimates {
  std::string corner;
  EquationTerms reference;
  std::vector<CellEstimates> cells;
};

std::string devices_report(const std::vector<CornerDevices>& corners, const Spread& global, const Spread& mismatch,
                           const std::vector<CornerEstimates>& estimates, int samples, const std::string& run);

}  // namespace probearc::device
