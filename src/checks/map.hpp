#pragma once

#include <map>
#include <string>
#include <vector>

namespace probearc::checks {

// YOSYS LOGS
// Warnings that a sound run of the map scripts gives: read_verilog on every
// 1'bz, and ABC on a library without a buffer cell. A warning line is known
// when it ends with one of these after a location or tool prefix.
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

std::string map_report(const MapResult& result);

// Writes the report and returns 1 when the result did not pass. A run that
// fails writes a report saying so and throws.
int map_check(const std::string& design, const std::string& library, const std::string& report,
              const MapSetup& setup);

}  // namespace probearc::checks
