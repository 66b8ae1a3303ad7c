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
  double bound = kDesignPathBound;           // relative, the bound the paths were judged at
};

// UNSEEN LOADS
// A chain whose copies have open outputs, paired with the same chain whose
// copies and end loads drive more gates. OpenSTA times the two alike, because
// the loads of a copy's output do not reach the path, while ngspice does not.
// Both are judged at the wider bound of their class, and OpenSTA must lie
// within the specification's bound of the span of the two ngspice figures,
// which the wider bound does not excuse.
constexpr double kUnseenLoadBound = 0.20;     // twice the specification's, the most it allows

struct UnseenLoadPair {
  std::string design;                        // copies with open outputs
  std::string partner;                       // the same chain with loaded copies
};

// Rows of "DESIGN PARTNER"; '#' starts a comment. Throws on a missing file, a
// row of another shape, or a design named twice.
std::vector<UnseenLoadPair> read_unseen_load_pairs(const std::string& path);

struct UnseenLoadVerdict {
  std::string design, partner, edge;
  double slew = 0;                           // s
  double sta = 0, open = 0, loaded = 0;      // ns, OpenSTA and the ngspice figures of the two
  double spread = 0;                         // (open - loaded) / open
  double outside = 0;                        // OpenSTA's distance beyond the nearer end, relative to it
  bool pass = false;
};

// One verdict per pair, transition and endpoint edge that both designs ran.
// Throws when the two OpenSTA figures differ by more than 0.1 ps.
std::vector<UnseenLoadVerdict> judge_unseen_loads(const std::vector<GateLoadRun>& runs,
                                                  const std::vector<UnseenLoadPair>& pairs);

struct GateLoadLeftOut {
  std::string design;
  std::vector<std::string> cells;            // cells of the design that the library lacks
};

// The cells that netlist instantiates and cells lacks, sorted and each once.
std::vector<std::string> absent_cells(const MappedNetlist& netlist, const std::map<std::string, CellLogic>& cells);

// The Markdown report. Throws when no design ran, or a run lacks its rise or
// its fall verdict or holds either twice.
std::string gate_loads_report(const std::vector<GateLoadRun>& runs, const std::vector<GateLoadLeftOut>& left_out,
                              const std::string& library, const std::string& corner,
                              const std::vector<UnseenLoadVerdict>& unseen = {});

// Runs design_path on every design at every slew, up to workers runs at once,
// each with base.slew replaced, base.load set to zero and a folder of its own
// under base.folder with its own report there, and writes the summary report.
// A design with a cell that the library lacks is left out and named. Returns
// 1 when a path misses its bound or a pair lies beyond its span. The designs
// of pairs are judged at kUnseenLoadBound and against each other. Throws,
// after writing a report saying so, when a design cannot be read or timed,
// when slews is empty, when no design can run, or when a design of pairs is
// not among designs.
int gate_loads(const DesignPathSetup& base, const std::string& library, const std::vector<std::string>& designs,
               const std::vector<double>& slews, const std::string& report, const std::vector<UnseenLoadPair>& pairs = {},
               int workers = 1);

}  // namespace probearc::checks
