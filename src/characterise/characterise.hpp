#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "arcs/discovery.hpp"
#include "common/corner.hpp"
#include "liberty/liberty.hpp"
#include "spice/spice.hpp"
#include "spice/waveform.hpp"

namespace probearc::characterise {

// CORNERS
// The corner comes from the one table in common/corner.hpp. A corner without
// a Liberty of the kit (the process corners ff, ss, fs, sf) has no header to
// characterise under, so its path throws.
std::string kit_root();                           // $PDK_ROOT/ihp-sg13g2
std::string shipped_liberty_path(const Corner& corner);
// Throws unless the header's nom_voltage and nom_temperature are the corner's
void check_corner_header(const liberty::Header& header, const Corner& corner, const std::string& label);
std::string kit_lef_path();
double lef_area(const std::string& lef_path, const std::string& cell);   // SIZE w BY h, in um2

// THRESHOLDS
struct Thresholds {
  double input_rise, input_fall;          // fractions of VDD
  double output_rise, output_fall;
  double slew_lower_rise, slew_upper_rise;
  double slew_lower_fall, slew_upper_fall;
  double derate;
};
Thresholds thresholds_from(const liberty::Header& header);

// ONE MEASURED POINT
// Values of one side state at one (slew, load), in seconds. Each output edge
// is its own transient from the DC operating point of its starting input
// vector. An edge that was not asked for stays NaN.
struct Edges {
  double cell_rise = std::nan(""), cell_fall = std::nan(""), rise_transition = std::nan(""), fall_transition = std::nan("");
};
double edge_value(const Edges& edges, int table);   // 0 cell_rise, 1 cell_fall, 2 rise_transition, 3 fall_transition
const char* table_name(int table);

struct Stimulus {
  std::string timing_type = "combinational";   // or three_state_enable, three_state_disable
  std::map<std::string, bool> side;       // every input but the related pin
  double slew = 0;                        // s, Liberty transition of the related pin
  double load = 0;                        // F, unused by a disable arc
  // The output rises when the related pin rises. For a disable arc a rising
  // output is the 0 to Z edge, whose driver was pulling low.
  bool rises_with_input = true;
  bool rise = true, fall = true;          // output edges to measure
  double window = 0;                      // s, time allowed for an output edge to settle
  double max_step = 0;                    // s, transient time step limit
};

// Window and time step from expected delay and output transition (s).
void plan_stimulus(Stimulus& stimulus, double delay, double transition);
// The transient's maximum step: a twentieth of the shorter of the expected
// delay (plus 1 ps) and output transition, never below 0.05 ps, so the input
// ramp never sets it.
double step_limit(double delay, double transition);

// GRID
struct Grid {
  std::vector<double> slew, load;          // s, F; ascending
};
struct RefineLimits {
  double relative = 0.025;
  double absolute = 1e-12;                 // s
  std::size_t max_points = 24;
  int max_passes = 12;
};
using Progress = std::function<void(int pass, const Grid& grid)>;   // called as each pass starts
// A sampler returns, for each requested (slew, load) point, one value per
// tracked table (every state and table of the pin pair), in a fixed order.
using Sampler = std::function<std::vector<std::vector<double>>(const std::vector<std::pair<double, double>>&)>;
struct RefineResult {
  Grid grid;
  bool converged = false;
  double worst_error = 0;                  // largest interpolation miss of the last pass, as a fraction of its bound
  std::string worst_where;
  int passes = 0;
  std::map<std::pair<double, double>, std::vector<double>> samples;   // every simulated point
};
// An interval is halved where an edge midpoint misses. Cells whose centre
// misses are then covered greedily by few splits, each on an axis whose
// edge midpoints carry at least a third of the cell's edge miss.
RefineResult refine(const Grid& start, const Sampler& sample, const RefineLimits& limits, const Progress& progress = {});
// Refines a grid that another sampler already refined, by its cell centres
// alone: a cell whose centre misses also runs its four edge midpoints, and
// the missed cells are covered by splits as in refine.
RefineResult refine_centres(const Grid& start, const Sampler& sample, const RefineLimits& limits,
                            const Progress& progress = {});
// Splits each flagged interval at its middle, or at its geometric mean where
// geometric is set and the interval starts above zero (the load axis).
std::vector<double> split_axis(const std::vector<double>& axis, const std::vector<bool>& split, bool geometric = false);
Grid starting_grid(const std::vector<double>& slew_index, double min_load, double max_load);

// SCREENING
// delays[state][point] for one output edge; picks the slowest state and any
// other state slower than it by more than the margin at some point.
struct ScreenLimits {
  double relative = 0.005;
  double absolute = 0.2e-12;
};
std::vector<std::size_t> slowest_states(const std::vector<std::vector<double>>& delays, const ScreenLimits& limits);

// A table's value at one point: the largest of each quantity over the states
// picked for that output edge, each quantity on its own.
Edges worst_edges(const std::vector<Edges>& rise_states, const std::vector<Edges>& fall_states);

// FUNCTION PROOF
// Every input vector at DC, with the output held at VDD/2 through an ammeter
// and then left free.
struct VectorLevel {
  std::map<std::string, bool> inputs;
  char expected = '?';                       // switch level: '0', '1' or 'Z'
  double held_current = std::nan("");       // A, output held at VDD/2
  double free_level = std::nan("");          // V, output free
};
struct FunctionProof {
  std::string output;
  std::vector<VectorLevel> vectors;
  double enabled_current = 0;                // A, smallest held current of a driven vector
  std::vector<std::string> misses;
  std::vector<std::size_t> missed;           // vector of each miss
};
// A driven vector must settle within 10% of its rail with the output free. A
// Z vector must draw less than 10% of the smallest driven current at VDD/2,
// and its free level is read only to report a vector that is driven after all.
void judge_function(FunctionProof& proof, double vdd);
std::string describe_inputs(const std::map<std::string, bool>& values);

// MAX_CAPACITANCE
// Secant steps on the transition against load, from a load, its transition and
// a first slope, until the transition is within the tolerance of the target.
// Throws after max_steps, on a slope that is not positive, a load at or below
// the floor, or a value that is not a number.
struct LoadSearch {
  double target = 0;                       // s
  double tolerance = 0.005;                // of the target
  int max_steps = 6;
  double floor = 0;                        // F
};
double search_load(double load, double transition, double slope, const std::function<double(double)>& transition_at,
                   const LoadSearch& search);

// PIN CAPACITANCE
// How the charge that a pin draws over a rail-to-rail ramp at the second
// template slew becomes its capacitance, for each edge.
enum class ChargeWindow {
  // Charge over swing of the whole edge, settled: a three-state output with
  // its driver off, whose capacitance the specification asks for so.
  swing,
  // An input: the charge over swing up to the delay threshold of the edge
  // (output_threshold_pct, where the driving cell's delay ends) and that of
  // the whole edge, weighed kThresholdWeight to 1 - kThresholdWeight. Up to the
  // threshold the charge sets the driver's delay. The rest (the Miller charge
  // while the pin's own cell switches, and the channel charge near the rail)
  // comes after the net has crossed it and slows the net's tail, which the
  // driver waveform of the next stage's tables stands for.
  delay_weighted,
};
constexpr double kThresholdWeight = 0.8;

// LOAD OF AN OUTPUT
// A three-state output's tables are indexed by the total load on its net, the
// pin's own capacitance of the table's edge included, as OpenSTA and the kit
// take it. One grid serves both edges, so its load axis is the external load
// plus the smaller of the two capacitances, and the tables of the other edge
// lie above it by their difference. A two-state output holds nothing, so its
// grid load is the external load and the index.
struct OutputLoad {
  double rise = 0, fall = 0;                       // F, the pin's written capacitance with the driver off
  double least() const { return std::min(rise, fall); }
  double external(double grid) const;              // F, the transient's capacitor; throws below least()
  double index(double grid, bool rising) const;    // F, the total load of that edge's tables
};

// CELL FLOW
struct Options {
  std::string netlist;                     // kit SPICE by default
  std::string decks_dir = "decks";
  std::string out_dir = "build";
  int workers = 1;
  int points_per_deck = 16;
  std::string pair_related;                // runs only the pin pairs of this related pin, without pin capacitance
  double max_transition_for_load = 1.5e-9; // s, sets max_capacitance
};

struct ArcRecord {                          // what one written arc came from
  arcs::Arc arc;
  std::vector<std::size_t> rise_states, fall_states;   // indices into arc.states picked by screening
  std::optional<liberty::Table> tables[4];
};
struct PairRecord {
  std::string related, output, timing_type;
  std::vector<std::map<std::string, bool>> states;      // every side state of the pair, in screening order
  RefineResult refinement;
  int centre_rounds = 0;                 // splits made by the centre check of every picked state
  long transients_measured = 0;          // output edges run for the tables, one transient each
  std::vector<ArcRecord> arcs;
  bool ok = false;
  std::string problem;
};
struct CellRecord {
  std::string cell;
  arcs::Discovery discovery;
  std::vector<FunctionProof> function_proofs;
  std::vector<PairRecord> pairs;
  std::map<std::string, double> max_capacitance;      // per output, F
  std::map<std::string, std::pair<double, double>> pin_capacitance;   // rise, fall, F
  std::map<std::string, std::pair<double, double>> output_capacitance;   // three-state outputs, driver off
  std::map<std::string, OutputLoad> output_load;      // every output, from its written capacitance
  double area = 0;
  long transients = 0;
  std::vector<std::string> left_out;                   // arcs or the cell, with the reason and measured error
  bool cell_ok = true;
};

class Characteriser {
 public:
  Characteriser(const Corner& corner, const Options& options);

  CellRecord characterise(const std::string& cell_name);
  std::vector<std::string> prove(const arcs::Discovery& discovery, const netlist::Cell& cell);   // arcs that do not toggle
  std::vector<FunctionProof> prove_function(const arcs::Discovery& discovery, const netlist::Cell& cell);
  liberty::Cell to_liberty(const CellRecord& record) const;
  nlohmann::json to_json(const CellRecord& record) const;

  // measurement primitives, also used by the replay check
  std::vector<std::optional<Edges>> measure(const std::string& cell_name, const std::vector<std::string>& ports,
                                           const std::string& related, const std::string& output,
                                           const std::vector<Stimulus>& stimuli, std::vector<std::string>* errors);
  std::pair<double, double> input_capacitance(const std::string& cell_name, const std::vector<std::string>& ports,
                                              const std::string& pin, const std::vector<std::string>& outputs,
                                              const std::vector<std::map<std::string, bool>>& states,
                                              ChargeWindow window);
  const Thresholds& thresholds() const { return thresholds_; }
  const liberty::Header& header() const { return header_; }
  long transients() const { return transients_; }

 private:
  Corner corner_;
  Options options_;
  liberty::Header header_;
  Thresholds thresholds_;
  std::string models_;                        // the corner's model section, copied beside every deck
  spice::Runner runner_;
  std::string arc_template_, arc_point_template_, cap_template_, cap_point_template_;
  std::string disable_template_, disable_point_template_;
  std::string function_template_, function_point_template_;
  spice::DriverWaveform waveform_;            // the input edge of every table
  std::map<std::string, double> drive_;       // s per F of output transition, per output
  long transients_ = 0;
  int deck_serial_ = 0;
};

}  // namespace probearc::characterise
