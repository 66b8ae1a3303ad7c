#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <set>
#include <sstream>
#include <tuple>

#include <sys/wait.h>

#include "characterise/characterise.hpp"
#include "checks/design_path.hpp"
#include "checks/opensta.hpp"
#include "checks/replay_bench.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/pdk.hpp"
#include "common/text.hpp"
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"
#include "spice/spice.hpp"

namespace probearc::checks {

namespace {

namespace fs = std::filesystem;

constexpr double kRailShare = 0.1;           // of VDD, the endpoint's start and end against its rails

void require_file(const std::string& path, const std::string& what) {
  if (path.empty() || !fs::is_regular_file(path)) throw Error(what + " " + path + " is missing");
}

std::string edge_mark(bool rises) { return rises ? "^" : "v"; }

std::string levels_text(const std::map<std::string, bool>& levels) {
  std::string text;
  for (const auto& [pin, level] : levels) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return text.empty() ? "none" : text;
}

// OPENSTA
std::string run_sta(const DesignPathSetup& setup, const std::vector<std::pair<std::string, std::string>>& variables,
                    const std::string& log, std::string* command_text) {
  return run_opensta(setup.sta, setup.tcl, variables, setup.timeout, log, command_text);
}

// ONE ENDPOINT EDGE
struct Simulated {
  TimedPath path;
  PathCircuit circuit;
  std::vector<double> arrivals;              // s, per path net after the input
  PathVerdict verdict;
  std::string deck_path, log_path;
};

struct EdgeRun {
  std::string edge;                          // rise or fall
  std::vector<Simulated> paths;              // every path of the worst arrival
  std::size_t judged = 0;
  std::vector<std::string> skipped;
  bool listing_full = false;                 // the last path listed shares the worst arrival
  const Simulated& worst() const { return paths[judged]; }
};

std::string path_title(const TimedPath& path) {
  return path.startpoint + " " + edge_mark(path.start_rises) + " to " + path.endpoint + " " + edge_mark(path.end_rises);
}

void stage_table(std::ostringstream& out, const Simulated& simulated, double load) {
  out << "| stage | instance | cell | pins | edges | output net | OpenSTA arc delay (ps) | ngspice (ps) | side inputs | held from |\n"
      << "|---|---|---|---|---|---|---|---|---|---|\n";
  for (std::size_t k = 0; k < simulated.path.stages.size(); ++k) {
    const PathStage& stage = simulated.path.stages[k];
    const DeckCell& cell = simulated.circuit.cells[k];
    const double before = k == 0 ? 0.0 : simulated.arrivals[k - 1];
    out << "| " << k + 1 << " | " << stage.instance << " | " << stage.cell << " | " << stage.input_pin << " to "
        << stage.output_pin << " | " << edge_mark(stage.input_rises) << " to " << edge_mark(stage.output_rises)
        << (cell.enable ? " (enable)" : "") << " | " << simulated.circuit.nets[k + 1] << " | " << fixed(stage.delay * 1e3, 2)
        << " | " << fixed((simulated.arrivals[k] - before) * 1e12, 2) << " | " << levels_text(cell.ties) << " | "
        << cell.tie_source << " |\n";
  }

  std::ostringstream others;
  for (const auto& cell : simulated.circuit.cells) {
    if (cell.role == DeckRole::stage) continue;
    std::string pins;
    for (const auto& pin : cell.on_path) pins += (pins.empty() ? "" : ", ") + pin;
    others << "| " << cell.instance << " | " << cell.cell << " | " << (cell.role == DeckRole::load ? "load" : "disabled driver")
           << " | " << pins << " | " << levels_text(cell.ties) << " | " << cell.tie_source << " |\n";
  }
  out << "\n";
  if (others.tellp() == 0)
    out << "No other cell is connected to a net of this path.\n";
  else
    out << "Other cells on the path's nets and the cells that their outputs drive, down their fan-out:\n\n"
        << "| instance | cell | role | switching pins | tied inputs | held from |\n|---|---|---|---|---|---|\n"
        << others.str();

  std::string ports;
  const PathCircuit& circuit = simulated.circuit;
  for (std::size_t k = 0; k < circuit.nets.size(); ++k)
    if (circuit.output_ports[k] > 0)
      ports += (ports.empty() ? "" : ", ") + circuit.nets[k] + " (" + std::to_string(circuit.output_ports[k]) + " output port" +
               (circuit.output_ports[k] == 1 ? "" : "s") + ")";
  out << "\nOutput ports on the path's nets, " << six_digits(load * 1e15) << " fF each: " << (ports.empty() ? "none" : ports)
      << ".\n";
  for (const auto& [net, level] : circuit.held)
    out << "\nNet " << circuit.nets[net] << " follows an enable arc, so it is held at " << (level ? "VDD" : "VSS")
        << " by .ic while the operating point is solved and is free from the first time step, as in characterisation.\n";
}

std::string report_text(const DesignPathSetup& setup, const std::string& library, const std::string& design,
                        const MappedNetlist& netlist, const std::vector<EdgeRun>& runs, double ramp,
                        const std::string& waveform_source, const std::string& sta_command, const std::string& sta_log, bool records_used) {
  std::ostringstream out;
  out << "# Worst design paths\n\n"
      << "OpenSTA timed the mapped netlist " << design << " (module " << netlist.module << ", "
      << netlist.instances.size() << " cells) with the library " << library << ". ngspice then simulated its worst "
      << "path to a rising endpoint and its worst path to a falling endpoint at transistor level, and each OpenSTA "
      << "path delay must lie within "
      << (setup.bound == kDesignPathBound ? "the specification's " + fixed(100 * setup.bound, 0) + "%"
                                          : fixed(100 * setup.bound, 0) + "%, the wider bound of its class (" + setup.bound_reason + ")")
      << " of the ngspice value.\n\n"
      << "- Every input has a transition of " << six_digits(setup.slew * 1e9) << " ns, and "
      << (setup.load > 0 ? "every output a load of " + six_digits(setup.load * 1e15) + " fF.\n"
                         : std::string("no output has a load of its own, so an output net carries only the cell inputs on it.\n"))
      << "- OpenSTA listed up to " << setup.paths << " paths to each endpoint edge (report_checks -unconstrained "
      << "-rise_to or -fall_to [all_outputs]). The worst is the one of the largest arrival that ngspice can "
      << "simulate. A path through a three-state disable arc is passed over, because its endpoint goes to high "
      << "impedance and not to a rail, and so is a path that reconverges, because a side input on a path net cannot "
      << "be held at DC. Each path passed over at or above the judged arrival is listed with its path. When several "
      << "paths share that arrival, as both input edges of a non_unate "
      << "arc do, ngspice simulates each and the slowest of them is judged.\n"
      << "- The deck holds the path's cells from the kit's SPICE netlist, with the corner's model section. A side "
      << "input of a path cell is held at DC in the first state that the cell's characterisation record lists for "
      << "the arc and output edge (the slowest, which the unconditional tables hold) and that gives the edges that "
      << "OpenSTA reports, or else in the first state that the Liberty function shows to sensitise the arc. Every "
      << "other cell input on a path net is its cell with its other inputs tied, and so is every cell that such a "
      << "cell's outputs drive, down to outputs that drive nothing, which are left open. Every other three-state "
      << "driver of a path net is disabled, and each output port on a path net carries its load"
      << (setup.load > 0 ? "" : " (none here)") << ".\n"
      << "- The path input follows the library's driver waveform (" << waveform_source << ") at "
      << fixed(ramp * 1e12, 2) << " ps per rail-to-rail ramp, so that the set transition lies between the slew "
      << "thresholds. It starts from the DC operating point, and the delay runs from its 50% crossing to the "
      << "endpoint's 50% crossing of the reported edge.\n\n";

  // VERDICT
  out << "## Verdict\n\n"
      << "| endpoint edge | path | cells | OpenSTA (ns) | ngspice (ns) | error | result |\n"
      << "|---|---|---|---|---|---|---|\n";
  for (const auto& run : runs) {
    const Simulated& worst = run.worst();
    out << "| " << run.edge << " | " << path_title(worst.path) << " | " << worst.path.stages.size() << " | "
        << fixed(worst.verdict.sta, 4) << " | " << fixed(worst.verdict.spice, 4) << " | " << percent(worst.verdict.error)
        << " | " << (worst.verdict.pass ? "pass" : "miss") << " |\n";
  }
  const bool all_pass = std::all_of(runs.begin(), runs.end(), [](const EdgeRun& run) { return run.worst().verdict.pass; });
  out << "\n" << (all_pass ? "Both paths pass.\n\n" : "A path misses the bound, so the check fails.\n\n");

  // PATHS
  for (const auto& run : runs) {
    const std::string edge_text = run.edge == "rise" ? "rising" : "falling";
    out << "## Path to a " << edge_text << " endpoint\n\n";
    if (run.paths.size() > 1) {
      out << "OpenSTA gives " << run.paths.size() << " paths to a " << edge_text << " endpoint the same arrival of "
          << fixed(run.worst().path.arrival * 1e3, 2) << " ps. ngspice simulated each, and the slowest in ngspice is "
          << "judged. The others are shown with their errors for information.\n\n"
          << "| path | OpenSTA (ns) | ngspice (ns) | error | judged |\n|---|---|---|---|---|\n";
      for (std::size_t k = 0; k < run.paths.size(); ++k)
        out << "| " << path_title(run.paths[k].path) << " | " << fixed(run.paths[k].verdict.sta, 4) << " | "
            << fixed(run.paths[k].verdict.spice, 4) << " | " << percent(run.paths[k].verdict.error) << " | "
            << (k == run.judged ? "yes" : "no") << " |\n";
      out << "\n";
    }
    if (run.listing_full)
      out << "Every one of the " << setup.paths << " paths that OpenSTA listed has this arrival, so paths beyond the "
          << "listing may share it and were not simulated.\n\n";
    for (std::size_t k = 0; k < run.paths.size(); ++k) {
      const Simulated& simulated = run.paths[k];
      if (run.paths.size() > 1) out << "### " << path_title(simulated.path) << (k == run.judged ? " (judged)" : "") << "\n\n";
      out << path_title(simulated.path) << ", " << fixed(simulated.path.arrival * 1e3, 2) << " ps in OpenSTA and "
          << fixed(simulated.verdict.spice * 1e3, 2) << " ps in ngspice. The ngspice stage delay runs between the 50% "
          << "crossings of the stage's input and output nets in the same transient.\n\n";
      stage_table(out, simulated, setup.load);
      out << "\n";
    }
    if (!run.skipped.empty()) {
      out << "Paths passed over at or above this arrival:\n\n";
      for (const auto& line : run.skipped) out << "- " << line << "\n";
      out << "\n";
    }
  }

  // RUNS
  out << "## Runs\n\n"
      << "- OpenSTA: `" << sta_command << "`, output in " << sta_log << ".\n";
  for (const auto& run : runs)
    for (const auto& simulated : run.paths)
      out << "- ngspice, " << path_title(simulated.path) << ": deck " << simulated.deck_path << ", log " << simulated.log_path
          << " (`ngspice -b -o " << fs::path(simulated.log_path).filename().string() << " "
          << fs::path(simulated.deck_path).filename().string() << "` in its folder, with PDK=ihp-sg13g2).\n";
  if (records_used)
    out << "- Side states: the characterisation records in " << setup.records << ".\n";
  else
    out << "- Side states: no characterisation record was used" << (setup.records.empty() ? "" : " (folder " + setup.records + ")")
        << ", so every side state comes from the Liberty function.\n";
  return out.str();
}

}  // namespace

int design_path(const DesignPathSetup& setup, const std::string& library, const std::string& design,
                const std::string& report, std::vector<EdgeVerdict>* verdicts) {
  const fs::path folder = fs::absolute(setup.folder);
  try {
    if (setup.folder.empty()) throw Error("design-path needs a run folder");
    require_file(library, "library");
    require_file(design, "mapped netlist");
    require_file(setup.deck_template, "deck template");
    require_file(setup.netlist, "SPICE netlist");
    if (setup.paths < 1) throw Error("design-path needs at least one path per endpoint edge");
    if (!(setup.bound > 0 && setup.bound <= 2 * kDesignPathBound + 1e-12))
      throw Error("a path bound must lie above zero and at most twice the specification's " + fixed(100 * kDesignPathBound, 0) + "%");
    if (setup.bound != kDesignPathBound && setup.bound_reason.empty()) throw Error("a wider path bound needs its reason");

    // DESIGN AND LIBRARY
    const MappedNetlist netlist = parse_mapped_netlist(read_text(design), design);
    const auto cells = library_logic(library);
    const auto corner = corner_named(setup.corner);
    const auto header = liberty::read_header(library);
    characterise::check_corner_header(header, corner, library);
    const auto thresholds = characterise::thresholds_from(header);
    const StateRecords records(setup.records.empty() || !fs::is_directory(setup.records) ? "" : setup.records);

    // OPENSTA
    fs::create_directories(folder);
    const std::string sta_log = (folder / "sta.log").string();
    fs::remove(sta_log);
    std::string sta_command;
    const std::string sta_text =
        run_sta(setup,
                {{"LIBRARY", fs::absolute(library).string()}, {"NETLIST", fs::absolute(design).string()},
                 {"TOP", netlist.module}, {"SLEW", six_digits(setup.slew * 1e9)}, {"LOAD", six_digits(setup.load * 1e12)},
                 {"PATHS", std::to_string(setup.paths)}, {"ENDPOINT_PATHS", std::to_string(setup.endpoint_paths)}},
                sta_log, &sta_command);
    const PathReport paths = parse_path_report(sta_text, sta_log);
    if (std::fabs(paths.slew - setup.slew * 1e9) > 1e-9 || std::fabs(paths.load - setup.load * 1e12) > 1e-9)
      throw Error(sta_log + ": OpenSTA echoed a stimulus other than the one set");

    // PATHS AND DECKS
    const std::string deck_template = spice::read_template(setup.deck_template);
    spice::Setup runs;
    runs.run_root = (folder / "spice").string();
    runs.workers = 1;
    runs.folder_files[corner.section + ".lib"] = spice::library_section(kit_mos_library(), corner.section);
    fs::remove_all(runs.run_root);
    spice::Runner runner(runs);

    PathDeckSettings settings;
    settings.models = corner.section + ".lib";
    settings.netlist = fs::absolute(setup.netlist).string();
    settings.temperature = corner.temperature;
    settings.vdd = corner.vdd;
    settings.slew = setup.slew;
    settings.load = setup.load;
    settings.slew_lower = thresholds.slew_lower_rise;
    settings.slew_upper = thresholds.slew_upper_rise;
    settings.derate = thresholds.derate;
    settings.waveform = driver_waveform_of(liberty::read_header(library));
    settings.input_rise = thresholds.input_rise;
    settings.input_fall = thresholds.input_fall;
    settings.output_rise = thresholds.output_rise;
    settings.output_fall = thresholds.output_fall;
    std::map<std::string, std::vector<std::string>> ports;
    bool records_used = false;

    std::vector<EdgeRun> edge_runs;
    for (const auto& [edge, list] : {std::pair{std::string("rise"), &paths.rise}, std::pair{std::string("fall"), &paths.fall}}) {
      EdgeRun run;
      run.edge = edge;
      const auto reason = [&](const TimedPath& path) { return unsimulated_reason(path, netlist, cells); };
      const auto tied = worst_paths(*list, reason, &run.skipped);
      std::vector<double> spice_delays;
      for (std::size_t index : tied) {
        Simulated simulated;
        simulated.path = (*list)[index];
        simulated.circuit = build_path_circuit(simulated.path, netlist, cells, records);
        for (const auto& cell : simulated.circuit.cells) {
          if (!ports.count(cell.cell)) ports[cell.cell] = netlist::read_cell(setup.netlist, cell.cell).ports;
          records_used = records_used || cell.tie_source.rfind("record", 0) == 0;
        }

        std::tie(settings.window, settings.max_step) = path_window(simulated.path);
        const std::string name = edge + "_" + std::to_string(run.paths.size() + 1);
        const PathDeck deck = path_deck(simulated.circuit, "path_" + name, deck_template, ports, settings);

        // NGSPICE
        spice::Point point;
        point.tag = deck.tag;
        point.expected = deck.expected;
        point.results = deck.results;
        const auto result = runner.run(spice::Deck{"design_path_" + name, deck.text, {point}, {}});
        simulated.deck_path = result.deck_path;
        simulated.log_path = result.log_path;
        const auto& measured = result.points.at(0);
        const std::string title = simulated.path.startpoint + " to " + simulated.path.endpoint + " " + edge + " path";
        if (!measured.ok) throw Error("ngspice could not time the " + title + ": " + measured.error);

        const double start = measured.values.at("output_start"), end = measured.values.at("output_end");
        const bool rises = simulated.path.end_rises;
        if (std::fabs(start - (rises ? 0.0 : corner.vdd)) > kRailShare * corner.vdd ||
            std::fabs(end - (rises ? corner.vdd : 0.0)) > kRailShare * corner.vdd)
          throw Error("the " + title + "'s endpoint runs from " + six_digits(start) + " V to " + six_digits(end) +
                      " V, not from rail to rail (deck " + simulated.deck_path + ")");
        for (std::size_t k = 1; k < simulated.circuit.nets.size(); ++k)
          simulated.arrivals.push_back(measured.values.at("arrival_" + std::to_string(k)));
        simulated.verdict = judge_design_path(simulated.path.arrival, simulated.arrivals.back() * 1e9, setup.bound);
        spice_delays.push_back(simulated.verdict.spice);
        run.paths.push_back(simulated);
      }
      run.judged = slowest_simulated(spice_delays);
      run.listing_full = static_cast<int>(list->size()) >= setup.paths &&
                         run.worst().path.arrival - list->back().arrival <= kTieTolerance;
      edge_runs.push_back(run);
    }

    const double ramp = setup.slew * settings.derate / (settings.slew_upper - settings.slew_lower);
    const std::string waveform_source = settings.waveform.source;
    write_text(report,
               report_text(setup, library, design, netlist, edge_runs, ramp, waveform_source, sta_command, sta_log, records_used));
    int status = 0;
    for (const auto& run : edge_runs) {
      for (std::size_t k = 0; k < run.paths.size(); ++k) {
        const Simulated& simulated = run.paths[k];
        std::cout << "design path " << run.edge << ": " << path_title(simulated.path) << ", " << simulated.path.stages.size()
                  << (simulated.path.stages.size() == 1 ? " cell" : " cells") << ", OpenSTA " << fixed(simulated.verdict.sta, 4)
                  << " ns, ngspice " << fixed(simulated.verdict.spice, 4) << " ns, " << percent(simulated.verdict.error) << ", "
                  << (k != run.judged ? "not judged (a faster path of the same arrival)" : simulated.verdict.pass ? "pass" : "miss")
                  << "\n";
      }
      if (!run.worst().verdict.pass) status = 1;
      if (verdicts) verdicts->push_back({run.edge, path_title(run.worst().path), run.worst().path.stages.size(), run.worst().verdict});
    }
    std::cout << "design path report written to " << report << "\n";
    return status;
  } catch (const std::exception& error) {
    write_text(report, "# Worst design paths\n\nThe check could not run, so it fails:\n\n    " + std::string(error.what()) +
                           "\n\nRun folder: " + folder.string() + ".\n");
    throw;
  }
}

}  // namespace probearc::checks
