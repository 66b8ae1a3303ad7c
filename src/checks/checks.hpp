#pragma once

#include <string>
#include <utility>
#include <vector>

#include "characterise/characterise.hpp"
#include "common/statistics.hpp"
#include "checks/replay_bench.hpp"
#include "liberty/liberty.hpp"

namespace probearc::checks {

// UNSEEN POINTS
// One fresh point per cell of a table's grid, a third of the way across it
// in both axes, which refinement (halving) never simulates.
std::vector<std::pair<double, double>> fresh_points(const std::vector<double>& index_1, const std::vector<double>& index_2);
// Miss of a table value against a simulation, as a fraction of the bound
// max(relative * |simulated|, absolute); above 1 fails.
double bound_ratio(double table, double simulated, double relative, double absolute);

// The worst replayed point of one arc class: the largest share of bound seen,
// with its signed error and where it was. Ties keep the first point.
struct WorstPoint {
  double ratio = -1;
  double error_pct = 0;
  double error_ps = 0;
  std::string where;
  long points = 0;
  void offer(double ratio, double error_pct, double error_ps, const std::string& where);   // throws on a NaN
};

// KIT COMPARISON
// Writes kit_arcs_CORNER.md and kit_tables_CORNER.md into report_dir. Returns 1 when
// a function or three_state differs from the shipped Liberty.
int compare_kit(const Corner& corner, const std::string& netlist, const std::string& our_library,
                const std::vector<std::string>& cells, const std::string& report_dir);

// MAX_CAPACITANCE
// Transitions of one output driving its written max_capacitance, one per side
// state and output edge. The largest must lie within tolerance * limit of the
// limit. An empty list, a value that is not a positive number or a bad limit
// fails with a problem rather than a figure.
struct TransitionSample {
  double value = 0;                 // s
  std::string where;
};
struct CapacitanceVerdict {
  bool passed = false;
  double largest = 0;               // s
  std::string where;
  double error = 0;                 // (largest - limit) / limit
  std::string problem;
};
CapacitanceVerdict judge_max_capacitance(const std::vector<TransitionSample>& samples, double limit, double tolerance);

// Replays every table of the cells found in our library at fresh points, each
// edge from DC in the replay bench's own deck, and checks every output's
// max_capacitance against default_max_transition. Disable tables run in a
// DisableBench with the same setup. Returns 1 when a point misses its bound
// or cannot be simulated. Given points (slew, load in library units) replace
// the fresh points of every table.
int replay(ReplayBench& bench, const std::string& our_library, const std::vector<std::string>& cells,
           const std::string& report, const std::vector<std::pair<double, double>>& points = {});

}  // namespace probearc::checks
