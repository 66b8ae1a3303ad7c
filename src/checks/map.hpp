#pragma once

#include <map>
#include <string>
#include <vector>

namespace probearc::checks {

// YOSYS LOGS
// Warnings that a sound run of the map scripts gives: read_verilog on every
// 1'bz, ABC on a library without a buffer cell, and the scorr step of ABC's
// default script on a combinational network. A warning line is known when it
// ends with one of these after a location or tool prefix.
const std::vector<std::string>& known_yosys_warnings();

// Every line of a Yosys log that holds ERROR or Error, or a warning that is not
// known, as "source:line: text". Yosys's closing count of warnings is not one.
std::vector<std::string> yosys_problems(const std::string& text, const std::string& source);

// The verdict of the one `sat -verify -prove` run of map_prove.tcl, which
// must follow the line `probearc proof of TOP`. Throws probearc::Error when the
// label or the verdict is missing or repeated, or when they are out of order.
bool proof_passed(const std::string& text, const std::string& source);

// The signals of the counterexample that sat -show-ports prints after a failed
// proof: every input, and the outputs whose source and mapped values differ.
// An x value marks an output that is not driven. Empty when no table is found.
struct Counterexample {
  std::vector<std::pair<std::string, std::string>> inputs;          // name, binary value
  std::vector<std::vector<std::string>> outputs;                    // name, source value, mapped value
};
Counterexample counterexample(const std::string& text);

// ABC SCRIPT
// ABC's default script maps with &nf, which crashes on a library without a
// buffer cell, so the classic map command runs on such a library.
extern const std::string kDefaultScript;   // "default"
extern const std::string kClassicScript;   // "classic"

// The library's buffers: cells that are neither sequential, three-state nor
// dont_use, with one input and one output whose function is that input.
// Throws on a syntax error.
std::vector<std::string> buffer_cells(const std::string& liberty_path);

// The default script when there is a buffer, the classic one otherwise
const std::string& abc_script_for(const std::vector<std::string>& buffers);

// What a map log shows of ABC: the script that ran, known by its mapping
// command (&nf or map), and ABC's count of the library cells that it read and
// skipped. Throws when the log shows neither an ABC run nor Yosys's note that
// there was nothing to map, both mapping commands or neither, or a run without
// exactly one library line.
struct AbcRun {
  bool called = false;                       // false when Yosys had nothing to map
  std::string script;                        // kDefaultScript or kClassicScript
  int kept = 0;                              // cells that ABC maps with
  int skipped = 0, sequential = 0, three_state = 0, no_function = 0, dont_use = 0, multiple_outputs = 0;
};
AbcRun abc_run(const std::string& text, const std::string& source);

// NETLIST CELLS
// Cell types and counts of the one module in Yosys's write_json output.
// Throws on garbled JSON, a file without a module or with more than one, and a
// module without any cell.
std::map<std::string, int> netlist_cells(const std::string& json_text, const std::string& source);

// Cell names and areas of a Liberty file. Throws on a syntax error and on a
// library without any cell.
std::map<std::string, double> library_cells(const std::string& liberty_path);

// MAPPING AND PROOF
struct MapSetup {
  std::string map_script = "sta/map.tcl";
  std::string prove_script = "sta/map_prove.tcl";
  std::string run_folder;                    // mapped.v, the cells' JSON and both logs
  std::string yosys = "yosys";
  int timeout = 300;                         // s, for either script
};

struct MapResult {
  std::string design, library, mapped;
  std::string map_log;                       // empty when the netlist was given
  std::string prove_log;
  std::string yosys_version;
  std::vector<std::string> buffers;          // of the library, when it was mapped
  AbcRun abc;                                // of the mapping
  double map_seconds = 0, prove_seconds = 0;
  std::map<std::string, int> cells;          // of the mapped netlist
  std::vector<std::string> outside;          // cell types that the library lacks
  std::map<std::string, double> areas;       // of the library's cells
  bool proved = false;
  std::string problem;                       // Yosys's error when it stopped before a verdict
  Counterexample example;
  bool passed() const { return outside.empty() && proved; }
};

// Maps the design with the library into the run folder, then proves the
// mapped netlist equivalent to the design. Throws on a missing file or tool, a
// Yosys error or unknown warning, or output that cannot be read. A cell outside
// the library or a failed proof is a result, not an exception.
MapResult map_design(const std::string& design, const std::string& library, const MapSetup& setup);

// The proof alone, on a given mapped netlist.
MapResult prove_mapped(const std::string& design, const std::string& mapped, const std::string& library,
                       const MapSetup& setup);

// COMPARISON
// Cell count and total area from the library's own areas. A cell that the
// library lacks is counted and adds no area.
struct MapTotals {
  int cells = 0;
  double area = 0;                           // um2
};
MapTotals totals(const MapResult& result);

// The report of one mapping, or of ours and the kit's when kit is given.
std::string map_report(const MapResult& result, const MapResult* kit = nullptr);

// Writes the report and returns 1 when the result did not pass. With a kit
// library, the design is also mapped with it by the same script into
// run_folder/kit and proved, and both must pass. A run that fails writes a
// report saying so and throws.
int map_check(const std::string& design, const std::string& library, const std::string& report,
              const MapSetup& setup, const std::string& kit_library = "");

}  // namespace probearc::checks
