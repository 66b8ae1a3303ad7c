#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include "common/corner.hpp"
#include "liberty/liberty.hpp"
#include "spice/waveform.hpp"

namespace probearc::checks {

// TIMED PATHS
struct PathResult {
  std::string name;      // rise, fall, long_rise, long_fall
  double sta_ns = 0;
  double spice_ns = 0;
  double error = 0;      // (OpenSTA - ngspice) / ngspice
  bool pass = false;     // |error| within the bound
};

// Paths that both logs must hold, each exactly once: the four paths of the
// bare chain, then the same four with wires (wire_rise and so on).
const std::vector<std::string>& timed_path_names();

// Reads the `probearc path NAME = VALUE` lines of the OpenSTA log (ns) and the
// ngspice log (s) and compares them. Throws probearc::Error, naming the source
// and line, when a log holds an error or warning, or a path line is missing,
// repeated, unknown or not a positive number.
std::vector<PathResult> compare_paths(const std::string& sta_log_text, const std::string& spice_log_text,
                                      double bound, const std::string& sta_source = "OpenSTA log",
                                      const std::string& spice_source = "ngspice log");

// Reads the `probearc wire off = X` and `probearc wire on = X` lines, the
// wire capacitance that each tool had on the first stage output net without
// and with wires (pF in the OpenSTA log, F in the ngspice log). Both tools
// must have had none without wires and the same positive value with them.
// Returns that value in F, or throws naming the source and line.
double compare_wires(const std::string& sta_log_text, const std::string& spice_log_text,
                     const std::string& sta_source = "OpenSTA log", const std::string& spice_source = "ngspice log");

// The `probearc command = ...` lines of a log, in order; throws when there is none.
std::vector<std::string> logged_commands(const std::string& log_text, const std::string& source);

// wire in F
std::string paths_report(const std::vector<PathResult>& results, double bound, double wire,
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
  double wire = 0;                      // F on every stage output net
  std::vector<bool> inverting;          // per stage, with its ties
  std::vector<std::string> outputs;     // output pin per stage
  std::vector<ChainStage> left_out;     // stages whose cell the library lacks
  bool short_inverting = false;         // the short chain ends on the opposite edge
};

// A description holds stage lines and at most one `wire VALUE fF` line.
struct ChainDescription {
  std::vector<ChainStage> stages;
  double wire = 0;                      // F, 0 without a wire line
  int wire_line = 0;
};

// Throws probearc::Error with the source and line on a garbled line, a repeated
// stage name, pin, tie or wire line, a wire that is not a positive number of
// fF, or a description without any stage.
ChainDescription parse_description(const std::string& text, const std::string& source);
std::vector<ChainStage> parse_chain(const std::string& text, const std::string& source);

// The cells of a Liberty file with their input pins and their one output.
std::map<std::string, ChainCell> chain_cells(const std::string& liberty_path);

// Drops the stages whose cell the library lacks and checks each kept stage:
// one output, every other input tied, the path sensitised and a three-state
// output enabled. Throws when a stage fails or no stage is left.
Chain build_chain(const std::vector<ChainStage>& stages, const std::map<std::string, ChainCell>& cells);

// CHAIN CORNER
constexpr double kChainTransition = 0.1e-9;   // s, Liberty transition at port in, every corner

// The corner's section, supply and temperature with the delay thresholds,
// the input ramp and the driver waveform of the header of the library under
// test (a straight ramp where it has none).
struct ChainCorner {
  Corner corner;
  double input_rise = 0, input_fall = 0;     // V, trigger level of the input edge
  double output_rise = 0, output_fall = 0;   // V, target level of the output edge
  double slew_lower = 0, slew_upper = 0;     // fractions of VDD
  double derate = 0;                         // slew_derate_from_library
  double transition = kChainTransition;      // s, as OpenSTA sets it on port in
  double ramp = 0;                           // s, rail to rail
  spice::DriverWaveform waveform;            // the input edge, in units of ramp
};

// The ramp is transition x derate / (slew_upper - slew_lower), the rule of
// characterisation. Throws for a corner without a Liberty, a header at another
// supply or temperature (label names it), or thresholds outside (0, 100)%.
ChainCorner chain_corner(const Corner& corner, const liberty::Header& header, const std::string& label);

// Verilog for OpenSTA, the Tcl that timed_path.tcl sources, the ngspice deck
// and the SPEF. ports holds the .subckt port order of every cell of the chain.
// The deck and the SPEF throw for a chain without wire capacitance.
std::string chain_verilog(const Chain& chain);
std::string chain_tcl(const Chain& chain, const ChainCorner& corner);
std::string chain_deck(const Chain& chain, const std::map<std::string, std::vector<std::string>>& ports,
                       const ChainCorner& corner);
std::string chain_spef(const Chain& chain);

// The nets that carry the wire, each stage output in the order placed.
std::vector<std::string> wire_nets(const Chain& chain);

// Writes chain.v, chain.tcl, chain.sp and chain.spef into folder and returns
// the chain. Throws when the description has no wire line or the library's
// header is not at the corner.
Chain write_chain(const std::string& description_path, const std::string& liberty_path,
                  const std::string& netlist_path, const std::string& folder, const Corner& corner);

// OPENSTA OUTPUT
// Each line of the output must be the next line of expected, and every
// expected line must come. An expected line that ends in " = #" takes a
// number there, which is returned under the text before " = ". Throws with
// the source and line on the first line out of place.
std::map<std::string, double> judge_sta_lines(const std::string& text, const std::vector<std::string>& expected,
                                              const std::string& source);

// SDF ROUND TRIP
constexpr int kSdfDigits = 4;           // decimals of a ns that write_sdf keeps

struct SdfPath {
  std::string name;
  int cell_arcs = 0;
  double sta_ns = 0;                    // OpenSTA from the Liberty and the SPEF
  double sdf_ns = 0;                    // OpenSTA from the SDF alone
  double bound_ns = 0;
  bool pass = false;
};

// Each cell arc of the path is written to kSdfDigits decimals, so the two may
// differ by half a unit of the last decimal per arc, plus 1e-6 ns for
// OpenSTA's single-precision sums. The nets add nothing, because the SPEF has
// no resistance. Throws for a path without arcs or a value that is
// not a positive number.
SdfPath compare_sdf_path(const std::string& name, int cell_arcs, double sta_ns, double sdf_ns);

// FORMATS CHECK
struct FormatsSetup {
  std::string sta = "sta";
  std::string sdf_tcl;                  // sta/sdf_path.tcl
  std::string read_all_tcl;             // sta/read_all.tcl
  std::string corner = "tt";            // of the chain and the header of the one-cell libraries
  std::string netlist;                  // for the ports of chain.sp
  std::string folder;                   // run folder
  int timeout = 600;                    // s for one OpenSTA run
};

struct FormatsFiles {
  std::vector<std::string> liberty;     // read in this order, the design links to the first
  std::string verilog, spef, sdf;
};

// Runs sta/read_all.tcl into log. Throws on a missing file, a non-zero exit,
// a time-out or any line that the script does not print itself.
void read_all(const FormatsSetup& setup, const FormatsFiles& files, const std::string& log);

// Builds the timed-path chain of description with library, has OpenSTA write
// its SDF and time it again from the SDF alone on a fresh link, then reads the
// library, a one-cell library made of each cell file as `probearc merge` makes
// it, the SPEF and the SDF. Writes the Markdown report, in which an SDF path
// that misses its bound is named; such a miss does not fail the check. Throws
// when a step cannot run or prints a line out of place, after a report saying
// so is written.
int formats(const FormatsSetup& setup, const std::string& description, const std::string& library,
            const std::vector<std::string>& cell_files, const std::string& report);

}  // namespace probearc::checks
