#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

namespace probearc::checks {

// TIMED PATHS
struct PathResult {
  std::string name;      // rise, fall, long_rise, long_fall
  double sta_ns = 0;
  double spice_ns = 0;
  double error = 0;      // (OpenSTA - ngspice) / ngspice
  bool pass = false;     // |error| within the bound
};

// Paths that both logs must hold, each exactly once.
const std::vector<std::string>& timed_path_names();

// Reads the `probearc path NAME = VALUE` lines of the OpenSTA log (ns) and the
// ngspice log (s) and compares them. Throws probearc::Error, naming the source
// and line, when a log holds an error or warning, or a path line is missing,
// repeated, unknown or not a positive number.
std::vector<PathResult> compare_paths(const std::string& sta_log_text, const std::string& spice_log_text,
                                      double bound, const std::string& sta_source = "OpenSTA log",
                                      const std::string& spice_source = "ngspice log");

// The `probearc command = ...` lines of a log, in order; throws when there is none.
std::vector<std::string> logged_commands(const std::string& log_text, const std::string& source);

std::string paths_report(const std::vector<PathResult>& results, double bound,
                         const std::vector<std::string>& commands, const std::string& sta_log,
                         const std::string& spice_log);

// Writes the Markdown report and returns 1 when a path misses the bound. A log
// that cannot be read or judged throws, after a report saying so is written.
int timed_paths(const std::string& sta_log, const std::string& spice_log, const std::string& report, double bound);

// TIMED-PATH CHAIN
// One line of the chain description: a stage name, its cell, the input pin on
// the path and a tie (PIN=0 or PIN=1) for every other input.
struct ChainStage {
  std::string name;
  std::string cell;
  std::string path_pin;
  std::vector<std::pair<std::string, bool>> ties;
  int line = 0;
};

// Input and output pins of one library cell, as the generator needs them.
struct ChainCell {
  std::string name;
  std::vector<std::string> inputs;
  std::string output, function, three_state;
};

struct Chain {
  std::vector<ChainStage> stages;       // in path order, only cells the library holds
  std::vector<bool> inverting;          // per stage, with its ties
  std::vector<std::string> outputs;     // output pin per stage
  std::vector<ChainStage> left_out;     // stages whose cell the library lacks
  bool short_inverting = false;         // the short chain ends on the opposite edge
};

// Throws probearc::Error with the source and line on a garbled line, a repeated
// stage name, pin or tie, or a description without any stage.
std::vector<ChainStage> parse_chain(const std::string& text, const std::string& source);

// The cells of a Liberty file with their input pins and their one output.
std::map<std::string, ChainCell> chain_cells(const std::string& liberty_path);

// Drops the stages whose cell the library lacks and checks each kept stage:
// one output, every other input tied, the path sensitised and a three-state
// output enabled. Throws when a stage fails or no stage is left.
Chain build_chain(const std::vector<ChainStage>& stages, const std::map<std::string, ChainCell>& cells);

// Verilog for OpenSTA, the Tcl that timed_path.tcl sources, and the ngspice deck.
// ports holds the .subckt port order of every cell of the chain.
std::string chain_verilog(const Chain& chain);
std::string chain_tcl(const Chain& chain);
std::string chain_deck(const Chain& chain, const std::map<std::string, std::vector<std::string>>& ports);

// Writes chain.v, chain.tcl and chain.sp into folder and returns the chain.
Chain write_chain(const std::string& description_path, const std::string& liberty_path,
                  const std::string& netlist_path, const std::string& folder);

}  // namespace probearc::checks
