#include "checks/gate_loads.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace probearc::checks {

namespace {

namespace fs = std::filesystem;

// A transition in ns as the run folder and the report name it: 0.05, 0.5
std::string slew_text(double slew) {
  std::ostringstream text;
  text << slew * 1e9;
  return text.str();
}

}  // namespace

std::vector<std::string> absent_cells(const MappedNetlist& netlist, const std::map<std::string, CellLogic>& cells) {
  std::set<std::string> absent;
  for (const auto& instance : netlist.instances)
    if (!cells.count(instance.cell)) absent.insert(instance.cell);
  return {absent.begin(), absent.end()};
}

std::string gate_loads_report(const std::vector<GateLoadRun>& runs, const std::vector<GateLoadLeftOut>& left_out,
                              const std::string& library, const std::string& corner) {
  if (runs.empty()) throw Error("no design of the gate-load paths ran");
  std::ostringstream table;
  std::size_t misses = 0, paths = 0;
  const EdgeVerdict* worst = nullptr;
  const GateLoadRun* worst_run = nullptr;
  for (const auto& run : runs) {
    std::map<std::string, int> seen;
    for (const auto& verdict : run.verdicts) ++seen[verdict.edge];
    if (seen.size() != 2 || seen["rise"] != 1 || seen["fall"] != 1)
      throw Error("the gate-load run of " + run.design + " at " + slew_text(run.slew) + " ns needs one rise and one fall path");
    for (const auto& verdict : run.verdicts) {
      ++paths;
      if (!verdict.verdict.pass) ++misses;
      if (!worst || std::fabs(verdict.verdict.error) > std::fabs(worst->verdict.error)) {
        worst = &verdict;
        worst_run = &run;
      }
      table << "| " << run.design << " | " << slew_text(run.slew) << " | " << verdict.edge << " | " << verdict.cells << " | "
            << fixed(verdict.verdict.sta, 4) << " | " << fixed(verdict.verdict.spice, 4) << " | "
            << percent(verdict.verdict.error) << " | " << (verdict.verdict.pass ? "pass" : "miss") << " |\n";
    }
  }

  std::ostringstream out;
  out << "# Timed paths into nets of gate inputs\n\n"
      << "Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries "
      << "only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives "
      << "copies of its next stage. `probearc design-path` timed each with the library " << library << " at "
      << corner << " in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path "
      << "delay must lie within the specification's " << fixed(100 * kDesignPathBound, 0)
      << "% of the ngspice value over whole timed paths. The path's side inputs are tied by the design's constants, and "
      << "every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells "
      << "tied. Each run's own report, with "
      << "its stages, is design_path.md in the run folder DESIGN_TRANSITION.\n\n"
      << "| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | result |\n"
      << "|---|---|---|---|---|---|---|---|\n"
      << table.str() << "\n";
  out << (misses == 0 ? "All " + std::to_string(paths) + " paths pass"
                      : std::to_string(misses) + " of " + std::to_string(paths) + " paths miss the bound, so the check fails")
      << ". The largest error is " << percent(worst->verdict.error) << ", " << worst_run->design << " at "
      << slew_text(worst_run->slew) << " ns, " << worst->edge << ".\n";
  if (!left_out.empty()) {
    out << "\nLeft out, because the library lacks a cell of the design:\n\n";
    for (const auto& design : left_out) {
      std::string names;
      for (const auto& cell : design.cells) names += (names.empty() ? "" : ", ") + cell;
      out << "- " << design.design << ": " << names << "\n";
    }
  }
  return out.str();
}

int gate_loads(const DesignPathSetup& base, const std::string& library, const std::vector<std::string>& designs,
               const std::vector<double>& slews, const std::string& report) {
  try {
    if (designs.empty()) throw Error("gate-loads needs at least one design");
    if (slews.empty()) throw Error("gate-loads needs at least one input transition");
    if (!fs::is_regular_file(library)) throw Error("library " + library + " is missing");
    const auto cells = library_logic(library);
    std::vector<GateLoadRun> runs;
    std::vector<GateLoadLeftOut> left_out;
    std::set<std::string> names;
    int status = 0;
    for (const auto& design : designs) {
      if (!fs::is_regular_file(design)) throw Error("design " + design + " is missing");
      const std::string name = fs::path(design).stem().string();
      if (!names.insert(name).second) throw Error("two designs are named " + name);
      const auto absent = absent_cells(parse_mapped_netlist(read_text(design), design), cells);
      if (!absent.empty()) {
        left_out.push_back({name, absent});
        continue;
      }
      for (double slew : slews) {
        DesignPathSetup setup = base;
        setup.slew = slew;
        setup.load = 0;
        setup.folder = (fs::path(base.folder) / (name + "_" + slew_text(slew))).string();
        GateLoadRun run{name, slew, {}};
        if (design_path(setup, library, design, (fs::path(setup.folder) / "design_path.md").string(), &run.verdicts) != 0)
          status = 1;
        runs.push_back(run);
      }
    }
    write_text(report, gate_loads_report(runs, left_out, library, base.corner));
    return status;
  } catch (const std::exception& error) {
    write_text(report, "# Timed paths into nets of gate inputs\n\nThe check could not run, so it fails:\n\n    " +
                           std::string(error.what()) + "\n");
    throw;
  }
}

}  // namespace probearc::checks
