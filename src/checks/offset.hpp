#pragma once

#include <cstddef>
#include <map>
#include <string>
#include <vector>

#include "checks/replay_bench.hpp"

namespace probearc::checks {

// OPENSTA LOAD OFFSET
struct OffsetStimulus {
  std::vector<double> slews;         // s, at every input port
  std::vector<double> loads;         // F, external capacitor on the output port
};
const OffsetStimulus& offset_stimulus();

// One edge of one arc in the output of report_dcalc -digits 6, in ns and pF.
struct DcalcEdge {
  double set_slew = 0;               // from the preceding `probearc slew = X load = Y` line
  double load = 0;                   // external, from the same line
  std::string arc_type;              // combinational, tristate enable or tristate disable
  std::string from, to;              // library pins of the cell (A, Z)
  std::string from_edge, to_edge;    // ^ or v; a three-state end is Z0, Z1, 0Z or 1Z
  double slew = 0;                   // input_net_transition of the delay table
  double total_capacitance = 0;      // total_output_net_capacitance of the delay table
  double delay = 0;
  int line = 0;                      // of the arc's heading
};

// Every line must be known. Throws probearc::Error with the source and line on
// an OpenSTA error or warning, an unknown or garbled line, an arc without its
// delay, slew or load, or output that stops before `probearc done`.
std::vector<DcalcEdge> parse_dcalc(const std::string& text, const std::string& source);

// Throws unless every edge's delay table was looked up at the slew set before
// it, to the six digits that OpenSTA prints.
void check_dcalc_slews(const std::vector<DcalcEdge>& edges, const std::string& source);

// UNSEEN-POINT BOUND
constexpr double kBoundRelative = 0.05;      // of the ngspice delay's magnitude
constexpr double kBoundAbsolute = 2e-12;     // s

struct OffsetVerdict {
  double bound = 0;                  // s, the larger of both parts
  double share = 0;                  // offset magnitude over the bound
  bool passed = false;               // share at most 1
};
// Throws on a delay that is not a number.
OffsetVerdict judge_offset(double sta_delay, double spice_delay);

// OpenSTA prints capacitance to 1e-6 pF under -digits 6.
constexpr double kPinTolerance = 1.5e-18;    // F

// Throws, naming where and both values, unless OpenSTA's total net load less
// the external load equals held, the pin capacitance that our Liberty writes
// for the output edge (rise_capacitance or fall_capacitance), within
// kPinTolerance. All in F.
void check_added_capacitance(double load, double total_capacitance, double held, bool output_rises,
                             const std::string& where);

struct OffsetRow {
  double slew = 0;                   // s, input
  double load = 0;                   // F, external
  double pin_capacitance = 0;        // F, added by OpenSTA
  double sta_delay = 0;              // s
  double spice_delay = 0;            // s
  double offset = 0;                 // s, OpenSTA less ngspice
  OffsetVerdict verdict;
};
// From the input slew (s), the external load and OpenSTA's total net load (F)
// and both delays (s), which may be negative. Throws on a value that is not a
// number, a slew or load that is not positive or a total below the external load.
OffsetRow offset_row(double slew, double load, double total_capacitance, double sta_delay, double spice_delay);

struct OffsetTable {
  std::string cell, output, related;
  std::string timing_type;                   // combinational or three_state_enable
  bool output_rises = false;
  std::map<std::string, bool> side;          // every input but the related pin
  std::vector<OffsetRow> rows;               // one per slew and load, loads varying fastest
  std::string sta_log;
};

// Places are indices into the tables, and of equal values the first is kept.
struct OffsetPlace {
  std::size_t table = 0, row = 0;
};
struct OffsetSummary {
  std::string cell;
  OffsetPlace worst;                         // largest share of the bound
  OffsetPlace largest;                       // largest offset by magnitude
  std::size_t rows = 0, misses = 0;
};
// One per cell, in the order given. Throws when a cell has no row.
std::vector<OffsetSummary> summarise_offsets(const std::vector<OffsetTable>& tables,
                                             const std::vector<std::string>& cells);

// One line per row past its bound, in table order.
std::vector<std::string> offset_misses(const std::vector<OffsetTable>& tables);

struct OffsetSetup {
  std::string tcl = "sta/tristate_offset.tcl";
  std::string run_folder;                    // one folder per cell for the design, stimulus and log
  std::string sta = "sta";
};

// Runs OpenSTA and ngspice on the combinational and three_state_enable arcs of
// every three-state output of the cells. Throws when a cell has no such output
// or arc, when OpenSTA adds a pin capacitance other than our Liberty's, or when
// either tool fails.
std::vector<OffsetTable> measure_offsets(ReplayBench& bench, const std::string& our_library,
                                         const std::vector<std::string>& cells, const OffsetSetup& setup);

std::string offset_report(const std::vector<OffsetTable>& tables, const std::string& our_library,
                          const std::vector<std::string>& cells, long transients);

// Writes the report and returns 1 when a row misses its bound, else 0. A run
// that cannot be done writes a report saying so and throws.
int tristate_offset(ReplayBench& bench, const std::string& our_library, const std::vector<std::string>& cells,
                    const std::string& report, const OffsetSetup& setup);

}  // namespace probearc::checks
