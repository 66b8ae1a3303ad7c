#pragma once

#include <map>
#include <string>
#include <vector>

#include "checks/design_path.hpp"

namespace probearc::checks {

// TIMED PATHS INTO NETS OF GATE INPUTS
// Small mapped designs whose end net carries cell inputs alone, each timed by
// design_path with no load of its own on the output port, at several input
// transitions. Where most of a net's load is gate inputs, the written input
// pin capacitance sets the path delay, which the timed-path chain and the
// ALU's paths dilute among the drivers' own capacitances.

struct GateLoadRun {
  std::string design;                        // the design file's stem
  double slew = 0;                           // s, the input transition
  std::vector<EdgeVerdict> verdicts;         // the judged rise and fall paths
};

struct GateLoadLeftOut {
  std::string design;
  std::vector<std::string> cells;            // cells of the design that the library lacks
};

// The cells that netlist instantiates and cells lacks, sorted and each once.
std::vector<std::string> absent_cells(const MappedNetlist& netlist, const std::map<std::string, CellLogic>& cells);

// The Markdown report. Throws when no design ran, or a run lacks its rise or
// its fall verdict or holds either twice.
std::string gate_loads_report(const std::vector<GateLoadRun>& runs, const std::vector<GateLoadLeftOut>& left_out,
                              const std::string& library, const std::string& corner);

// Runs design_path on every design at every slew (base.slew is replaced and
// base.load set to zero), each in a folder of its own under base.folder with
// its own report there, and writes the summary report. A design with a cell
// that the library lacks is left out and named. Returns 1 when a path misses
// the bound. Throws, after writing a report saying so, when a design cannot
// be read or timed, when slews is empty, or when no design can run.
int gate_loads(const DesignPathSetup& base, const std::string& library, const std::vector<std::string>& designs,
               const std::vector<double>& slews, const std::string& report);

}  // namespace probearc::checks
