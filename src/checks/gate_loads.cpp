#include "checks/gate_loads.hpp"

#include <algorithm>
#include <atomic>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <thread>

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

std::vector<UnseenLoadPair> read_unseen_load_pairs(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path, "cannot read the pairs of unseen loads");
  std::vector<UnseenLoadPair> pairs;
  std::set<std::string> named;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (const auto hash = line.find('#'); hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    UnseenLoadPair pair;
    std::string rest;
    if (!(fields >> pair.design)) continue;
    if (!(fields >> pair.partner) || (fields >> rest)) throw Error(path, number, "expected a design and its partner");
    for (const auto& name : {pair.design, pair.partner})
      if (!named.insert(name).second) throw Error(path, number, name + " is named twice");
    pairs.push_back(pair);
  }
  return pairs;
}

std::vector<UnseenLoadVerdict> judge_unseen_loads(const std::vector<GateLoadRun>& runs,
                                                  const std::vector<UnseenLoadPair>& pairs) {
  auto find = [&](const std::string& design, double slew, const std::string& edge) -> const PathVerdict* {
    for (const auto& run : runs)
      if (run.design == design && std::fabs(run.slew - slew) < 1e-15)
        for (const auto& verdict : run.verdicts)
          if (verdict.edge == edge) return &verdict.verdict;
    return nullptr;
  };
  std::vector<UnseenLoadVerdict> verdicts;
  for (const auto& pair : pairs)
    for (const auto& run : runs) {
      if (run.design != pair.design) continue;
      for (const std::string edge : {"rise", "fall"}) {
        const PathVerdict* open = find(pair.design, run.slew, edge);
        const PathVerdict* loaded = find(pair.partner, run.slew, edge);
        if (!open || !loaded) continue;
        if (std::fabs(open->sta - loaded->sta) > 1e-4)
          throw Error("OpenSTA times " + pair.design + " and " + pair.partner + " apart (" + fixed(open->sta, 4) + " and " +
                      fixed(loaded->sta, 4) + " ns, " + edge + " at " + slew_text(run.slew) + " ns), so they are no pair");
        UnseenLoadVerdict verdict;
        verdict.design = pair.design;
        verdict.partner = pair.partner;
        verdict.edge = edge;
        verdict.slew = run.slew;
        verdict.sta = open->sta;
        verdict.open = open->spice;
        verdict.loaded = loaded->spice;
        verdict.spread = (open->spice - loaded->spice) / open->spice;
        const double low = std::min(open->spice, loaded->spice), high = std::max(open->spice, loaded->spice);
        verdict.outside = verdict.sta < low ? (verdict.sta - low) / low : verdict.sta > high ? (verdict.sta - high) / high : 0.0;
        verdict.pass = std::fabs(verdict.outside) <= kDesignPathBound;
        verdicts.push_back(verdict);
      }
    }
  return verdicts;
}

std::string gate_loads_report(const std::vector<GateLoadRun>& runs, const std::vector<GateLoadLeftOut>& left_out,
                              const std::string& library, const std::string& corner,
                              const std::vector<UnseenLoadVerdict>& unseen) {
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
            << percent(verdict.verdict.error) << " | " << fixed(100 * run.bound, 0) << "% | "
            << (verdict.verdict.pass ? "pass" : "miss") << " |\n";
    }
  }

  std::ostringstream out;
  out << "# Timed paths into nets of gate inputs\n\n"
      << "Each design of sta/gate_loads ends on an output port that has no load of its own, so its end net carries "
      << "only the cell inputs on it: short paths into many gate inputs, and chains whose every net also drives "
      << "copies of its next stage. `probearc design-path` timed each with the library " << library << " at "
      << corner << " in OpenSTA and at transistor level in ngspice, at each input transition, and each OpenSTA path "
      << "delay must lie within the specification's " << fixed(100 * kDesignPathBound, 0)
      << "% of the ngspice value over whole timed paths, or within " << fixed(100 * kUnseenLoadBound, 0)
      << "% for the chains of a pair below, whose copies carry loads that OpenSTA does not see. The path's side inputs are tied by the design's constants, and "
      << "every cell of the design is in the deck, the loads of the copies too, with the free inputs of off-path cells "
      << "tied. Each run's own report, with "
      << "its stages, is design_path.md in the run folder DESIGN_TRANSITION.\n\n"
      << "| design | input transition (ns) | endpoint edge | cells | OpenSTA (ns) | ngspice (ns) | error | bound | result |\n"
      << "|---|---|---|---|---|---|---|---|---|\n"
      << table.str() << "\n";

  // UNSEEN LOADS
  std::size_t unseen_misses = 0;
  double widest = 0;
  if (!unseen.empty()) {
    out << "## Loads that OpenSTA does not see\n\n"
        << "Each pair is one chain, first with the copies' outputs open and then with each copy and end load driving "
        << "more gates. OpenSTA times the two alike, and the span of the two ngspice figures is what those loads alone "
        << "move. It is the measured reason for the class's bound of " << fixed(100 * kUnseenLoadBound, 0)
        << "%. OpenSTA must still lie within the specification's " << fixed(100 * kDesignPathBound, 0)
        << "% of the nearer end of the span, so that a bias of the library is not excused.\n\n"
        << "| chain | partner | input transition (ns) | endpoint edge | OpenSTA (ns) | ngspice, open (ns) | "
           "ngspice, loaded (ns) | span | beyond the span | result |\n"
        << "|---|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& verdict : unseen) {
      if (!verdict.pass) ++unseen_misses;
      widest = std::max(widest, std::fabs(verdict.spread));
      out << "| " << verdict.design << " | " << verdict.partner << " | " << slew_text(verdict.slew) << " | " << verdict.edge
          << " | " << fixed(verdict.sta, 4) << " | " << fixed(verdict.open, 4) << " | " << fixed(verdict.loaded, 4) << " | "
          << percent(verdict.spread) << " | " << percent(verdict.outside) << " | " << (verdict.pass ? "pass" : "miss")
          << " |\n";
    }
    out << "\nThe widest span is " << percent(widest) << (unseen_misses == 0 ? ", and every pair lies within the bound of its span.\n\n"
                                                                        : ", and " + std::to_string(unseen_misses) +
                                                                              " pair rows lie beyond it, so the check fails.\n\n");
  }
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
               const std::vector<double>& slews, const std::string& report, const std::vector<UnseenLoadPair>& pairs,
               int workers) {
  try {
    if (designs.empty()) throw Error("gate-loads needs at least one design");
    if (slews.empty()) throw Error("gate-loads needs at least one input transition");
    if (!fs::is_regular_file(library)) throw Error("library " + library + " is missing");
    std::set<std::string> stems, paired;
    for (const auto& design : designs) stems.insert(fs::path(design).stem().string());
    for (const auto& pair : pairs)
      for (const auto& name : {pair.design, pair.partner}) {
        if (!stems.count(name)) throw Error("the pair of " + pair.design + " and " + pair.partner + " names " + name +
                                            ", which is not among the designs");
        paired.insert(name);
      }
    const auto cells = library_logic(library);
    std::vector<GateLoadLeftOut> left_out;
    std::set<std::string> names;
    struct Job {
      std::string design;
      DesignPathSetup setup;
      GateLoadRun run;
    };
    std::vector<Job> jobs;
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
        if (paired.count(name)) {
          setup.bound = kUnseenLoadBound;
          setup.bound_reason = "a chain whose copies carry loads that OpenSTA does not see, paired in the summary report";
        }
        jobs.push_back({design, setup, GateLoadRun{name, slew, {}, setup.bound}});
      }
    }

    // Each run is a design-path of its own, one ngspice at a time, so the
    // runs share the workers
    std::atomic<std::size_t> next{0};
    std::atomic<int> status{0};
    std::vector<std::exception_ptr> failures(jobs.size());
    auto work = [&] {
      for (std::size_t k = next++; k < jobs.size(); k = next++) {
        Job& job = jobs[k];
        try {
          if (design_path(job.setup, library, job.design, (fs::path(job.setup.folder) / "design_path.md").string(),
                          &job.run.verdicts) != 0)
            status = 1;
        } catch (...) {
          failures[k] = std::current_exception();
        }
      }
    };
    std::vector<std::thread> threads;
    for (int worker = 1; worker < std::max(workers, 1); ++worker) threads.emplace_back(work);
    work();
    for (auto& thread : threads) thread.join();
    for (const auto& failure : failures)
      if (failure) std::rethrow_exception(failure);
    std::vector<GateLoadRun> runs;
    for (const auto& job : jobs) runs.push_back(job.run);

    const auto unseen = judge_unseen_loads(runs, pairs);
    for (const auto& verdict : unseen)
      if (!verdict.pass) status = 1;
    write_text(report, gate_loads_report(runs, left_out, library, base.corner, unseen));
    return status.load();
  } catch (const std::exception& error) {
    write_text(report, "# Timed paths into nets of gate inputs\n\nThe check could not run, so it fails:\n\n    " +
                           std::string(error.what()) + "\n");
    throw;
  }
}

}  // namespace probearc::checks
