#pragma once

#include <cmath>
#include <cstddef>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

#include "device/devices.hpp"
#include "netlist/netlist.hpp"
#include "vmin/judge.hpp"
#include "vmin/search.hpp"

namespace probearc::vmin {

constexpr int kAboveChecks = 8;               // voltages judged above each Vmin

struct Options {
  std::string decks_dir = "decks";
  std::string out_dir = "build";
  std::string netlist;
  int workers = 1;
  bool cache = true;
};

struct ArcResult {
  std::string related_pin, output, timing_type, when;
  Search first, repeat;
  bool agrees = false;
  // The check that failed at the first search's lower end
  std::string deciding_side, deciding_vector, deciding_why;
  char deciding_level = '?';
  double deciding_value = 0;
  bool found() const { return first.found() && repeat.found(); }
};

// Transients with 1 us ramps of the related pin in the deciding side state of
// one arc, at both ends of its final bracket. The 10 ms run is the verdict.
// The 100 us run is kept as the settling figure and is not judged, because
// near Vmin the output still moves after 100 us (mux4_1 A0 to X at tt: 107.5 mV
// then, 108.9 mV after 10 ms, against 107.6 mV needed).
constexpr double kRamp = 1e-6;
constexpr double kVerdictHold = 10e-3;
constexpr double kSettlingHold = 100e-6;
constexpr std::size_t kHoldLevels = 3;        // levels read per run and bracket end

struct TransientRun {
  double hold = 0;
  std::vector<double> low_levels, high_levels;   // V at the end of each hold
  bool low_pass = false, high_pass = false;
  bool complete(double expected_hold) const {
    return hold == expected_hold && low_levels.size() == kHoldLevels && high_levels.size() == kHoldLevels;
  }
};

struct TransientCheck {
  std::string arc, side;
  double low = 0, high = 0;
  bool dc_low_pass = false, dc_high_pass = false;
  TransientRun verdict, settling;
  bool judged() const { return verdict.complete(kVerdictHold); }
  bool agrees() const {
    return judged() && verdict.low_pass == dc_low_pass && verdict.high_pass == dc_high_pass;
  }
};

// The disable criterion of the worst three_state_disable arc at both ends of
// its final bracket, from a batch deck of its own: an enabled copy held at the
// rail that it does not drive, and disabled copies held at each rail by ideal
// sources. The shares are compared, not the verdicts, because at the bracket
// ends the share lies within a few parts in 1e4 of 10%, where the sixth
// printed digit decides a verdict.
constexpr double kShareAgreement = 0.01;      // relative
struct DisableCheck {
  std::string arc, side;
  double low = 0, high = 0;
  double low_share = 0, high_share = 0;       // larger disabled current over the enabled one
  double dc_low_share = 0, dc_high_share = 0; // the same from the session's judge
  bool low_pass = false, high_pass = false;
  bool dc_low_pass = false, dc_high_pass = false;
  bool agrees() const {
    return std::fabs(low_share - dc_low_share) <= kShareAgreement * dc_low_share &&
           std::fabs(high_share - dc_high_share) <= kShareAgreement * dc_high_share;
  }
};

struct CellResult {
  std::string cell, corner;
  std::vector<ArcResult> arcs;
  bool has_transient = false;
  TransientCheck transient;
  bool has_disable = false;
  DisableCheck disable;
  int queries = 0, queries_run = 0;          // judged voltages, and those not from the cache
  double seconds = 0;
};

CellResult run_cell(const Corner& corner, const netlist::Cell& cell, const Options& options, int worker);
std::vector<CellResult> run_cells(const Corner& corner, const std::vector<netlist::Cell>& cells,
                                  const Options& options);

nlohmann::json to_json(const CellResult& result);
CellResult cell_result_from_json(const nlohmann::json& json);

// Misses of a cell: arcs without a Vmin, repeats that disagree, a 10 ms
// transient that is missing or disagrees. Empty when the cell passed.
std::vector<std::string> misses(const CellResult& result);

std::string report(const std::string& corner, const std::vector<CellResult>& results, const std::string& run);

}  // namespace probearc::vmin
