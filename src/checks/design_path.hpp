#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "logic/expression.hpp"
#include "spice/waveform.hpp"

namespace probearc::checks {

// MAPPED NETLIST
// One flat module of cell instances as Yosys writes it. Every bit is named as
// OpenSTA names it (a, data[0]), bits joined by assign statements share one
// net, and a constant bit is the net 1'b0 or 1'b1.
struct NetlistInstance {
  std::string name, cell;
  std::map<std::string, std::string> nets;   // pin -> net, "" for an open pin
  int line = 0;
};

struct MappedNetlist {
  std::string module;
  std::vector<std::string> inputs, outputs;  // port bits in declaration order
  std::vector<NetlistInstance> instances;
  std::map<std::string, std::string> net_of; // every declared or used bit -> its net

  const NetlistInstance* instance(const std::string& name) const;
  std::string port_net(const std::string& port) const;   // throws for an unknown port
};

// Throws probearc::Error with the source and line on anything outside the
// structural subset: a second module, a parameter, a positional connection, a
// vector on a cell pin, an assign of unequal widths or a net tied both ways.
MappedNetlist parse_mapped_netlist(const std::string& text, const std::string& source);

// OPENSTA PATHS
// One cell of a path in the output of report_checks -fields {slew cap input_pins}.
struct PathStage {
  std::string instance, cell, input_pin, output_pin;
  bool input_rises = false, output_rises = false;
  double delay = 0;                          // ns, of the output row
  double output_slew = 0;                    // ns
  int line = 0;                              // of the output row
};

struct TimedPath {
  std::string startpoint, endpoint;          // ports
  bool start_rises = false, end_rises = false;
  double input_slew = 0;                     // ns, of the startpoint row
  double arrival = 0;                        // ns
  std::vector<PathStage> stages;
  int line = 0;                              // of its Startpoint line
};

struct PathReport {
  double slew = 0, load = 0;                 // ns and pF, from the marker line
  std::vector<TimedPath> rise, fall;         // to rising and to falling endpoints, as listed
};

// Every line must be known. Throws with the source and line on an OpenSTA
// error or warning, an unknown or garbled line, a path whose rows do not add
// up, a wire delay, an input slew other than the one set, a section without
// a path, or output that stops before `probearc done`.
PathReport parse_path_report(const std::string& text, const std::string& source);

// The paths of the largest arrival among those that reason() leaves empty, in
// the order listed: every path whose arrival equals it to half the last digit
// of -digits 6, each sequence of pins and edges once. OpenSTA gives equal
// arrivals to both input edges of a non_unate arc, whose one table serves
// both, so only ngspice can tell which of them is the slower. A path passed
// over for a reason at or above that arrival goes to skipped. Throws when no
// path is left.
constexpr double kTieTolerance = 0.5e-6;     // ns
std::vector<std::size_t> worst_paths(const std::vector<TimedPath>& paths,
                                     const std::function<std::string(const TimedPath&)>& reason,
                                     std::vector<std::string>* skipped = nullptr);

// CELL LOGIC
struct CellOutput {
  std::string name;
  logic::Expression function;
  std::optional<logic::Expression> three_state;
};

struct CellLogic {
  std::string name;
  std::vector<std::string> inputs;
  std::vector<CellOutput> outputs;
};

// The cells of a Liberty file; throws on a cell whose output has no function.
std::map<std::string, CellLogic> library_logic(const std::string& liberty_path);

// Side states of the characterisation records (CELL.json), in their order.
// A cell without a record, or a record without the arc, gives nullopt.
class StateRecords {
 public:
  explicit StateRecords(std::string folder = "");   // empty: no records
  std::optional<std::vector<std::map<std::string, bool>>> states(const std::string& cell, const std::string& related,
                                                                 const std::string& output,
                                                                 const std::string& timing_type,
                                                                 bool output_rises) const;
  const std::string& folder() const { return folder_; }

 private:
  std::string folder_;
};

// Why ngspice cannot time a path, or "" when it can: a path without a cell,
// a stage with a side input on a path net (the path reconverges), or a stage
// that only a three-state disable arc gives, whose output goes to high
// impedance rather than to a rail.
std::string unsimulated_reason(const TimedPath& path, const MappedNetlist& netlist,
                               const std::map<std::string, CellLogic>& cells);

// PATH CIRCUIT
// Every cell that the deck holds: the path's cells, every other cell input on
// a path net and every other driver of one, and every cell that the outputs
// of those others drive, down their fan-out, with the nets of the deck.
enum class DeckRole { stage, load, disabled_driver };

struct DeckCell {
  DeckRole role = DeckRole::stage;
  std::string instance, cell;
  std::map<std::string, std::string> nets;   // pin -> deck net
  std::map<std::string, bool> ties;          // pins held at DC
  std::string tie_source;                    // where the levels come from
  std::vector<std::string> on_path;          // its switching pins, as PIN (net)
  bool enable = false;                       // a stage through an enable arc
};

struct PathCircuit {
  std::vector<std::string> nets;             // design names of the path nets, input first; deck names p0, p1, ...
  std::vector<bool> rises;                   // per path net, its edge
  std::vector<DeckCell> cells;               // stages in path order, then the others
  std::vector<int> output_ports;             // per path net, the output ports on it
  std::map<std::size_t, bool> held;          // path net -> level held by .ic at the operating point
  bool start_rises = false, end_rises = false;
};

// Throws when the path and the netlist disagree, a cell is missing from the
// library, a side input lies on a path net, a record's state is not one of the
// cell's, no state sensitises a stage, a net has a second driver that
// cannot be disabled, or two off-path outputs drive one net.
PathCircuit build_path_circuit(const TimedPath& path, const MappedNetlist& netlist,
                               const std::map<std::string, CellLogic>& cells, const StateRecords& records);

struct PathDeckSettings {
  std::string models;                        // the corner's section copied beside the deck
  std::string netlist;                       // the kit's SPICE netlist
  double temperature = 25, vdd = 1.2;
  double slew = 0;                           // s, the set input transition (20% to 80%)
  double load = 0;                           // F on every output port
  double slew_lower = 0.2, slew_upper = 0.8, derate = 1;
  double input_rise = 0.5, input_fall = 0.5;   // delay thresholds, fractions of VDD
  double output_rise = 0.5, output_fall = 0.5;
  spice::DriverWaveform waveform = spice::straight_ramp();   // the path input's edge
  double edge_delay = 100e-12;               // s of DC before the ramp
  double window = 0;                         // s after the ramp
  double max_step = 0;                       // s
};

// The deck of decks/design_path.sp for one path, and the point that its log
// must hold. ports holds the .subckt port order of every cell of the circuit.
struct PathDeck {
  std::string text;
  std::string tag;
  std::map<std::string, double> expected;    // echo_slew (s) and echo_vdd (V)
  std::vector<std::string> results;          // arrival_1 .. arrival_N, output_start, output_end
};
PathDeck path_deck(const PathCircuit& circuit, const std::string& name, const std::string& template_text,
                   const std::map<std::string, std::vector<std::string>>& ports, const PathDeckSettings& settings);

// Window and step of a path's transient from its OpenSTA stages: four times
// the arrival plus 1 ns, and a twentieth of the shortest stage delay (at least
// 10 ps) or output slew, never below 0.05 ps.
std::pair<double, double> path_window(const TimedPath& path);

// VERDICT
constexpr double kDesignPathBound = 0.10;    // the specification's, per path

struct PathVerdict {
  double sta = 0, spice = 0;                 // ns
  double error = 0;                          // (OpenSTA - ngspice) / ngspice
  bool pass = false;
};
// Throws on a delay that is not a positive number.
PathVerdict judge_design_path(double sta_ns, double spice_ns, double bound = kDesignPathBound);

// The index of the largest ngspice delay among paths of one arrival; equal
// delays keep the first. Throws on an empty list.
std::size_t slowest_simulated(const std::vector<double>& spice_delays);

// COMMAND
struct DesignPathSetup {
  std::string tcl = "sta/design_path.tcl";
  std::string deck_template = "decks/design_path.sp";
  std::string folder;                        // run folder
  std::string records;                       // characterisation records, empty for none
  std::string netlist;                       // the kit's SPICE netlist
  std::string corner = "tt";
  std::string sta = "sta";
  int timeout = 600;                         // s for OpenSTA
  double slew = 0.0966e-9;                   // s at every input
  double load = 10e-15;                      // F on every output
  double bound = 0.10;                       // relative, the specification's per path unless a class widens it
  std::string bound_reason;                  // why a wider bound holds, for the report
  // A path that reconverges cannot be held, and the worst paths of a design
  // often share one endpoint and one reconvergence, so the listing reaches
  // across endpoints.
  int paths = 400;                           // per endpoint edge, as report_checks lists them
  int endpoint_paths = 10;                   // at most, to each endpoint
};

// The judged path of one endpoint edge
struct EdgeVerdict {
  std::string edge;                          // rise or fall
  std::string path;                          // START ^ to END v
  std::size_t cells = 0;
  PathVerdict verdict;
};

// Times the design in OpenSTA, simulates its worst rise and fall paths in
// ngspice and writes the report, and the judged path of each edge to verdicts
// when given. Returns 1 when a path misses the bound. A run that cannot be
// done writes a report saying so and throws.
int design_path(const DesignPathSetup& setup, const std::string& library, const std::string& design,
                const std::string& report, std::vector<EdgeVerdict>* verdicts = nullptr);

}  // namespace probearc::checks
