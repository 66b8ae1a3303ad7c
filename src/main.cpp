#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "arcs/discovery.hpp"
#include "characterise/characterise.hpp"
#include "checks/checks.hpp"
#include "checks/map.hpp"
#include "checks/offset.hpp"
#include "checks/paths.hpp"
#include "common/error.hpp"
#include "device/devices.hpp"
#include "vmin/monte_carlo.hpp"
#include "vmin/monte_carlo_report.hpp"
#include "vmin/vmin.hpp"
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"
#include "switchlevel/model.hpp"

namespace fs = std::filesystem;
using namespace probearc;

namespace {

// The deck templates and the OpenSTA and Yosys scripts of the source tree that
// probearc was built from, so that it runs from any working folder. Only this
// file carries the path, so the module libraries stay the same in every copy.
#ifndef PROBEARC_DECKS_DIR
#error "PROBEARC_DECKS_DIR must name the source tree's decks folder (set by CMakeLists.txt)"
#endif
#ifndef PROBEARC_STA_DIR
#error "PROBEARC_STA_DIR must name the source tree's sta folder (set by CMakeLists.txt)"
#endif

struct Arguments {
  std::string command;
  std::string corner = "tt";
  std::string netlist;
  std::string out = "build";
  std::string output_file;
  std::string report;
  std::string sta_log, spice_log;
  std::string decks;                        // --decks, empty: the source tree's
  int workers = 1;
  int points_per_deck = 0;                  // 0 keeps the characteriser's own
  std::string pair;
  std::vector<std::string> corners;         // every --corner, in order
  int samples = 200;
  long seed = 1;
  std::vector<std::string> names;
};

const char* const kUsage =
    "usage: probearc discover [--netlist F] CELL...\n"
    "       probearc prove --corner C [-j N] CELL...\n"
    "       probearc characterise --corner C [-j N] [--points-per-deck N] [--pair RELATED] CELL...\n"
    "       probearc merge --corner C -o FILE CELL.lib...\n"
    "       probearc compare-kit --corner C --report FILE LIB CELL...\n"
    "       probearc replay --corner C [-j N] --report FILE LIB CELL...\n"
    "       probearc offset --corner C [-j N] --report FILE LIB CELL...\n"
    "       probearc paths --sta LOG --spice LOG --report FILE\n"
    "       probearc chain [--netlist F] -o FOLDER DESCRIPTION LIB\n"
    "       probearc formats --corner C -o FOLDER --report FILE DESCRIPTION LIB CELL.lib...\n"
    "       probearc map -o FOLDER --report FILE LIB DESIGN\n"
    "       probearc devices --corner C [-j N] [--samples N] [--seed S] CELL...\n"
    "       probearc equation --report FILE [--corner C]... [--samples N] CELL...\n"
    "       probearc vmin --corner C [-j N] [--report FILE] CELL...   (exit 3: a listed miss)\n"
    "       probearc monte-carlo [--corner C]... [-j N] [--samples N] [--seed S] --report FILE CELL...   (exit 3: a miss)\n"
    "options: --out FOLDER (default build), --netlist F (default: the kit's SPICE under $PDK_ROOT), -j N workers,\n"
    "         --decks DIR (deck templates, default " PROBEARC_DECKS_DIR ")\n";

[[noreturn]] void usage(const std::string& message) {
  std::cerr << "probearc: " << message << "\n" << kUsage;
  std::exit(2);
}

[[noreturn]] void help() {
  std::cout << kUsage;
  std::exit(0);
}

Arguments parse(int argc, char** argv) {
  if (argc < 2) usage("no command");
  Arguments args;
  args.command = argv[1];
  if (args.command == "--help" || args.command == "-h" || args.command == "help") help();
  for (int i = 2; i < argc; ++i) {
    std::string word = argv[i];
    if (word == "--help" || word == "-h") help();
    auto value = [&]() -> std::string {
      if (i + 1 >= argc) usage(word + " needs a value");
      return argv[++i];
    };
    if (word == "--corner") {
      args.corner = value();
      args.corners.push_back(args.corner);
    } else if (word == "--samples" || word == "--seed") {
      std::string count = value();
      long parsed = 0;
      try {
        size_t used = 0;
        parsed = std::stol(count, &used);
        if (used != count.size()) throw std::invalid_argument(count);
      } catch (const std::exception&) {
        usage(word + " needs a whole number, not '" + count + "'");
      }
      if (word == "--samples") {
        if (parsed < 3 || parsed > 100000) usage("--samples needs a count from 3 to 100000");
        args.samples = static_cast<int>(parsed);
      } else {
        if (parsed < 1) usage("--seed needs a positive number");
        args.seed = parsed;
      }
    }
    else if (word == "--netlist") args.netlist = value();
    else if (word == "--out") args.out = value();
    else if (word == "--decks") args.decks = value();
    else if (word == "-o") args.output_file = value();
    else if (word == "--report") args.report = value();
    else if (word == "--sta") args.sta_log = value();
    else if (word == "--spice") args.spice_log = value();
    else if (word == "--pair") args.pair = value();
    else if (word == "--points-per-deck") {
      std::string count = value();
      try {
        args.points_per_deck = std::stoi(count);
      } catch (const std::exception&) {
        usage("--points-per-deck needs a count, not '" + count + "'");
      }
      if (args.points_per_deck < 1) usage("--points-per-deck needs a count of at least 1");
    } else if (word == "-j") {
      std::string count = value();
      try {
        args.workers = std::stoi(count);
      } catch (const std::exception&) {
        usage("-j needs a count, not '" + count + "'");
      }
      if (args.workers < 1) usage("-j needs a count of at least 1");
    } else if (!word.empty() && word[0] == '-') usage("unknown option " + word);
    else args.names.push_back(word);
  }
  if (args.command != "characterise" && (args.points_per_deck > 0 || !args.pair.empty()))
    usage("--points-per-deck and --pair serve characterise only");
  // A --decks folder is checked whichever command it is given to
  if (!args.decks.empty()) {
    args.decks = fs::absolute(args.decks).lexically_normal().string();
    if (!fs::is_directory(args.decks)) throw Error("--decks folder " + args.decks + " does not exist");
  }
  if (args.netlist.empty()) args.netlist = netlist::default_netlist_path();
  return args;
}

// The deck templates: --decks, or the source tree's decks folder
std::string decks_dir(const Arguments& args) {
  if (!args.decks.empty()) return args.decks;
  if (!fs::is_directory(PROBEARC_DECKS_DIR))
    throw Error(std::string("deck folder ") + PROBEARC_DECKS_DIR +
                " of the source tree that probearc was built from does not exist; give --decks DIR");
  return PROBEARC_DECKS_DIR;
}

// An OpenSTA or Yosys script of the source tree's sta folder
std::string sta_script(const std::string& name) {
  if (!fs::is_directory(PROBEARC_STA_DIR))
    throw Error(std::string("script folder ") + PROBEARC_STA_DIR +
                " of the source tree that probearc was built from does not exist");
  return (fs::path(PROBEARC_STA_DIR) / name).string();
}

// Every named cell is looked up before anything runs, so one error names all
// the cells that the netlist lacks
void check_cells(const Arguments& args, std::size_t first = 0) {
  std::vector<std::string> cells(args.names.begin() + std::min(first, args.names.size()), args.names.end());
  netlist::check_cells(args.netlist, cells);
}

void write_file(const fs::path& path, const std::string& text) {
  fs::create_directories(path.parent_path());
  std::ofstream out(path);
  if (!out) throw Error("cannot write " + path.string());
  out << text;
  if (!out) throw Error("write to " + path.string() + " failed");
}

characterise::Options options_from(const Arguments& args) {
  characterise::Options options;
  options.netlist = fs::absolute(args.netlist).string();
  options.out_dir = fs::absolute(args.out).string();
  options.decks_dir = decks_dir(args);
  options.workers = args.workers;
  if (args.points_per_deck > 0) options.points_per_deck = args.points_per_deck;
  options.pair_related = args.pair;
  return options;
}

int discover(const Arguments& args) {
  if (args.names.empty()) usage("discover needs at least one cell");
  check_cells(args);
  for (const auto& name : args.names) {
    auto cell = netlist::read_cell(args.netlist, name);
    auto discovery = arcs::discover(cell);
    std::cout << arcs::to_text(discovery) << "\n";
    write_file(fs::path(args.out) / "discovery" / (name + ".json"), arcs::to_json(discovery).dump(2) + "\n");
  }
  return 0;
}

int prove(const Arguments& args) {
  if (args.names.empty()) usage("prove needs at least one cell");
  check_cells(args);
  characterise::Characteriser characteriser(characterise::corner_by_name(args.corner), options_from(args));
  int failures = 0;
  for (const auto& name : args.names) {
    auto cell = netlist::read_cell(args.netlist, name);
    auto discovery = arcs::discover(cell);
    for (const auto& proof : characteriser.prove_function(discovery, cell)) {
      std::cout << name << ": " << proof.vectors.size() - proof.misses.size() << " of " << proof.vectors.size()
                << " input vectors give " << proof.output << " as discovered\n";
      for (const auto& miss : proof.misses) std::cout << "  function proof: " << miss << "\n";
      failures += static_cast<int>(proof.misses.size());
    }
    auto failed = characteriser.prove(discovery, cell);
    std::map<std::string, std::size_t> of_type;
    for (const auto& arc : discovery.arcs) ++of_type[arc.timing_type];
    std::cout << name << ": " << discovery.arcs.size() - failed.size() << " of " << discovery.arcs.size()
              << " arcs sensitised (";
    for (const auto& [type, count] : of_type) std::cout << (type == of_type.begin()->first ? "" : ", ") << count << " " << type;
    std::cout << ")\n";
    for (const auto& line : failed) std::cout << "  not sensitised: " << line << "\n";
    failures += static_cast<int>(failed.size());
  }
  return failures == 0 ? 0 : 1;
}

vmin::Options vmin_options(const Arguments& args) {
  vmin::Options options;
  options.decks_dir = decks_dir(args);
  options.out_dir = fs::absolute(args.out).string();
  options.netlist = fs::absolute(args.netlist).string();
  options.workers = args.workers;
  return options;
}

// Every timing group gets the arc's Vmin at this corner, from the nominal
// bisection of the same netlist. An arc without a Vmin, or whose repeat
// disagrees, gets none and is printed.
void annotate_vmin(liberty::Cell& cell, const Arguments& args) {
  auto corner = device::process_corner(args.corner);
  auto result = vmin::run_cell(corner, netlist::read_cell(args.netlist, cell.name), vmin_options(args), 0);
  write_file(fs::path(args.out) / "vmin" / corner.name / (cell.name + ".json"), vmin::to_json(result).dump(1) + "\n");
  // The transient check's arc keeps its Vmin only if the settled run agrees
  std::string unsettled;
  if (result.has_transient && !result.transient.runs.empty() && !result.transient.agrees(result.transient.runs.back()))
    unsettled = result.transient.arc;
  for (auto& pin : cell.pins) {
    for (auto& timing : pin.timing) {
      for (const auto& arc : result.arcs) {
        std::string name = arc.related_pin + " to " + arc.output + (arc.when.empty() ? "" : " when " + arc.when);
        if (arc.output == pin.name && arc.related_pin == timing.related_pin && arc.timing_type == timing.timing_type &&
            arc.when == timing.when && arc.found() && arc.agrees && !(arc.timing_type == "combinational" && name == unsettled))
          timing.vmin = arc.first.vmin();
      }
    }
  }
  for (const auto& miss : vmin::misses(result)) std::cout << "vmin miss: " << miss << "\n";
}

int characterise_cells(const Arguments& args) {
  if (args.names.empty()) usage("characterise needs at least one cell");
  check_cells(args);
  characterise::Characteriser characteriser(characterise::corner_by_name(args.corner), options_from(args));
  fs::path folder = fs::path(args.out) / "cells" / args.corner;
  for (const auto& name : args.names) {
    auto record = characteriser.characterise(name);

    // One pin's pairs: a record of its own beside the cell's, and no Liberty
    if (!args.pair.empty()) {
      write_file(folder / (name + "." + args.pair + ".json"), characteriser.to_json(record).dump(2) + "\n");
      std::cout << name << ": pairs of " << args.pair << " measured, " << record.transients << " transients\n";
      for (const auto& line : record.left_out) std::cout << line << "\n";
      continue;
    }
    write_file(folder / (name + ".json"), characteriser.to_json(record).dump(2) + "\n");
    fs::remove(folder / (name + ".lib"));
    fs::remove(folder / (name + ".missed"));
    if (record.cell_ok) {
      liberty::Cell cell = characteriser.to_liberty(record);
      annotate_vmin(cell, args);
      write_file(folder / (name + ".lib"), liberty::write_cell(cell));
      std::cout << name << ": written, " << record.transients << " transients\n";
    } else {
      std::string text;
      for (const auto& line : record.left_out) text += line + "\n";
      write_file(folder / (name + ".missed"), text);
      std::cout << name << ": left out of the library, " << record.transients << " transients\n" << text;
    }
  }
  return 0;
}

int merge(const Arguments& args) {
  if (args.output_file.empty()) usage("merge needs -o FILE");
  auto corner = characterise::corner_by_name(args.corner);
  auto header = liberty::read_header(characterise::shipped_liberty_path(corner));
  write_file(args.output_file, liberty::merge_cell_files(header, "probearc_" + args.corner, args.names));
  return 0;
}

int compare_kit(const Arguments& args) {
  if (args.names.size() < 2 || args.report.empty()) usage("compare-kit needs --report FILE, a library and cells");
  check_cells(args, 1);
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  auto corner = characterise::corner_by_name(args.corner);
  return checks::compare_kit(corner, args.netlist, args.names.front(), cells, args.report);
}

int replay(const Arguments& args) {
  if (args.names.size() < 2 || args.report.empty()) usage("replay needs --report FILE, a library and cells");
  check_cells(args, 1);
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  checks::ReplaySetup setup;
  setup.netlist = fs::absolute(args.netlist).string();
  setup.out_dir = fs::absolute(args.out).string();
  setup.decks_dir = decks_dir(args);
  setup.workers = args.workers;
  checks::ReplayBench bench(characterise::corner_by_name(args.corner), setup);
  return checks::replay(bench, args.names.front(), cells, args.report);
}

int paths(const Arguments& args) {
  if (args.sta_log.empty() || args.spice_log.empty() || args.report.empty())
    usage("paths needs --sta LOG, --spice LOG and --report FILE");
  return checks::timed_paths(args.sta_log, args.spice_log, args.report, 0.10);
}

int chain(const Arguments& args) {
  if (args.output_file.empty() || args.names.size() != 2) usage("chain needs -o FOLDER, a description and a library");
  const auto chain = checks::write_chain(args.names[0], args.names[1], args.netlist, args.output_file);
  for (const auto& stage : chain.left_out)
    std::cout << "chain: stage " << stage.name << " left out, " << stage.cell << " is not in " << args.names[1] << "\n";
  std::cout << "chain:";
  for (const auto& stage : chain.stages) std::cout << " " << stage.name;
  std::cout << (chain.short_inverting ? ", inverting" : ", not inverting") << ", written to " << args.output_file << "\n";
  return 0;
}

int offset(const Arguments& args) {
  if (args.names.size() < 2 || args.report.empty()) usage("offset needs --report FILE, a library and cells");
  check_cells(args, 1);
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  checks::ReplaySetup setup;
  setup.netlist = fs::absolute(args.netlist).string();
  setup.out_dir = fs::absolute(args.out).string();
  setup.decks_dir = decks_dir(args);
  setup.workers = args.workers;
  checks::ReplayBench bench(characterise::corner_by_name(args.corner), setup);
  checks::OffsetSetup runs;
  runs.tcl = sta_script("tristate_offset.tcl");
  runs.run_folder = (fs::absolute(args.out) / "offset" / args.corner).string();
  return checks::tristate_offset(bench, args.names.front(), cells, args.report, runs);
}

int map(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() != 2)
    usage("map needs -o FOLDER, --report FILE, a library and a design");
  checks::MapSetup setup;
  setup.map_script = sta_script("map.tcl");
  setup.prove_script = sta_script("map_prove.tcl");
  setup.run_folder = args.output_file;
  return checks::map_check(args.names[1], args.names[0], args.report, setup);
}

int formats(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() < 3)
    usage("formats needs -o FOLDER, --report FILE, a chain description, a library and cell files");
  checks::FormatsSetup setup;
  setup.sdf_tcl = sta_script("sdf_path.tcl");
  setup.read_all_tcl = sta_script("read_all.tcl");
  setup.corner = args.corner;
  setup.netlist = args.netlist;
  setup.folder = args.output_file;
  std::vector<std::string> cells(args.names.begin() + 2, args.names.end());
  return checks::formats(setup, args.names[0], args.names[1], cells, args.report);
}

device::RunOptions device_options(const Arguments& args) {
  device::RunOptions options;
  options.decks_dir = decks_dir(args);
  options.out_dir = fs::absolute(args.out).string();
  options.workers = args.workers;
  return options;
}

nlohmann::json read_json(const fs::path& path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path.string());
  try {
    return nlohmann::json::parse(in);
  } catch (const std::exception& error) {
    throw Error(path.string() + ": " + error.what());
  }
}

int devices(const Arguments& args) {
  if (args.names.empty()) usage("devices needs the cells whose device geometries are swept");
  check_cells(args);
  auto start = std::chrono::steady_clock::now();
  auto corner = device::process_corner(args.corner);
  auto options = device_options(args);
  std::vector<netlist::Cell> cells;
  for (const auto& name : args.names) cells.push_back(netlist::read_cell(args.netlist, name));

  auto result = device::sweep_corner(corner, cells, options);
  device::check_second_method(result, options);
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  fs::path folder = fs::path(args.out) / "devices";
  write_file(folder / (corner.name + ".json"), device::to_json(result).dump(2) + "\n");
  for (const auto& entry : result.devices) {
    if (!entry.reference) continue;
    std::printf("%s %s: Vt,lin %.1f mV, Vt,sat %.1f mV, SS %.2f mV/dec, n %.3f, lambda %.4f, beta %.3e A\n",
                corner.name.c_str(), entry.model.c_str(), 1000 * entry.terms.vt_lin, 1000 * entry.terms.vt_sat,
                1000 * entry.terms.swing, entry.terms.n, entry.terms.lambda, entry.terms.beta);
  }

  // The kit's statistical sections are typical only, so the spread runs with tt
  if (corner.name == "tt") {
    auto global = device::global_spread(args.samples, args.seed, options);
    auto mismatch = device::mismatch_spread(args.samples, args.seed, options);
    write_file(folder / "spread.json",
               nlohmann::json{{"global", device::to_json(global)}, {"mismatch", device::to_json(mismatch)}}.dump(2) + "\n");
    std::printf("sigma_glob %.1f mV (%d decks), sigma_mm %.1f mV (%d pairs in one deck)\n", 1000 * global.rss,
                global.samples, 1000 * mismatch.rss, mismatch.samples);
  }
  std::printf("%s: %d sessions, %d run, %.1f s\n", corner.name.c_str(), result.sessions, result.sessions_run,
              result.seconds);
  return 0;
}

int equation(const Arguments& args) {
  if (args.report.empty() || args.names.empty()) usage("equation needs --report FILE and the cells");
  check_cells(args);
  std::vector<std::string> names = args.corners.empty() ? device::process_corner_names() : args.corners;
  fs::path folder = fs::path(args.out) / "devices";
  auto spread = read_json(folder / "spread.json");
  auto global = device::spread_from_json(spread.at("global"));
  auto mismatch = device::spread_from_json(spread.at("mismatch"));

  std::vector<arcs::Discovery> discoveries;
  std::vector<switchlevel::Model> models;
  for (const auto& name : args.names) {
    auto cell = netlist::read_cell(args.netlist, name);
    models.emplace_back(cell);
    discoveries.push_back(arcs::discover(models.back()));
    if (!discoveries.back().problems.empty()) throw Error(name + ": discovery has problems, so its arcs are not estimated");
  }

  std::vector<device::CornerDevices> corners;
  std::vector<device::CornerEstimates> estimates;
  std::string run = "`probearc devices` at";
  for (const auto& name : names) {
    corners.push_back(device::corner_devices_from_json(read_json(folder / (name + ".json"))));
    if (corners.back().corner.name != name) throw Error((folder / (name + ".json")).string() + " holds corner " + corners.back().corner.name);
    auto table = device::term_table(corners.back());
    device::CornerEstimates corner;
    corner.corner = name;
    corner.reference = device::reference_equation(corners.back(), global.rss, mismatch.rss, args.samples);
    for (std::size_t k = 0; k < models.size(); ++k)
      corner.cells.push_back({args.names[k], device::arc_estimates(models[k], discoveries[k], table, global.rss, mismatch.rss, args.samples)});
    estimates.push_back(corner);
    run += " " + name;
  }
  run += " with the cells " ;
  for (const auto& name : args.names) run += name + (name == args.names.back() ? "" : ", ");
  write_file(args.report, device::devices_report(corners, global, mismatch, estimates, args.samples, run));
  return 0;
}

int vmin_cells(const Arguments& args) {
  if (args.names.empty()) usage("vmin needs at least one cell");
  check_cells(args);
  auto corner = device::process_corner(args.corner);
  auto options = vmin_options(args);
  std::vector<netlist::Cell> cells;
  for (const auto& name : args.names) cells.push_back(netlist::read_cell(args.netlist, name));

  auto results = vmin::run_cells(corner, cells, options);
  std::vector<std::string> misses;
  for (const auto& result : results) {
    write_file(fs::path(args.out) / "vmin" / corner.name / (result.cell + ".json"), vmin::to_json(result).dump(1) + "\n");
    double worst = 0;
    for (const auto& arc : result.arcs) {
      if (arc.first.found()) worst = std::max(worst, arc.first.vmin());
    }
    std::printf("%s %s: %zu arcs, worst Vmin %.1f mV, %d operating points (%d run), %.1f s\n", corner.name.c_str(),
                result.cell.c_str(), result.arcs.size(), 1000 * worst, result.queries, result.queries_run, result.seconds);
    std::fflush(stdout);
    auto found = vmin::misses(result);
    misses.insert(misses.end(), found.begin(), found.end());
  }
  if (!args.report.empty()) {
    std::string run = "the cells";
    for (const auto& name : args.names) run += " " + name;
    write_file(args.report, vmin::report(corner.name, results, run + " at " + corner.name));
  }
  for (const auto& miss : misses) std::printf("miss: %s\n", miss.c_str());
  return misses.empty() ? 0 : 3;
}

int monte_carlo(const Arguments& args) {
  if (args.names.empty() || args.report.empty()) usage("monte-carlo needs --report FILE and at least one cell");
  if (args.samples < 50 || args.samples > 200) usage("monte-carlo takes 50 to 200 samples");
  check_cells(args);
  std::vector<std::string> corners = args.corners.empty() ? device::process_corner_names() : args.corners;
  for (const auto& name : corners) device::process_corner(name);   // every corner known before any run
  auto options = vmin_options(args);
  auto devices = device_options(args);
  fs::path folder = fs::path(args.out) / "devices";
  auto spread = read_json(folder / "spread.json");
  auto global = device::spread_from_json(spread.at("global"));
  auto mismatch = device::spread_from_json(spread.at("mismatch"));
  const int reference_count = 500;   // mismatch instances in one deck
  const long kReferenceSeed = 100001;   // both references, apart from every sample seed
  if (args.seed + args.samples > kReferenceSeed) usage("--seed and --samples reach the reference seeds from 100001");

  std::vector<vmin::CornerMonteCarlo> results;
  for (const auto& name : corners) {
    vmin::CornerMonteCarlo corner;
    corner.corner = device::process_corner(name);
    auto terms = device::term_table(device::corner_devices_from_json(read_json(folder / (name + ".json"))));
    // Only tt carries global variation in its samples, so only there does equation (1) take it
    corner.sigma_glob = name == "tt" ? global.rss : 0.0;
    corner.mismatch_reference = device::mismatch_spread(reference_count, kReferenceSeed, devices, corner.corner.mismatch_section);
    double mismatch_n = std::pow(corner.mismatch_reference.sigma3_n / 3, 2);
    double mismatch_p = std::pow(corner.mismatch_reference.sigma3_p / 3, 2);
    double global_n = 0, global_p = 0;
    int global_count = 0;
    if (name == "tt") {
      // Equal seeds would draw the same global values as the samples
      corner.global_reference = device::global_spread(global.samples, kReferenceSeed, devices);
      global_n = std::pow(corner.global_reference->sigma3_n / 3, 2);
      global_p = std::pow(corner.global_reference->sigma3_p / 3, 2);
      global_count = corner.global_reference->samples;
    }
    for (const auto& cell_name : args.names) {
      auto cell = netlist::read_cell(args.netlist, cell_name);
      switchlevel::Model model(cell);
      auto discovery = arcs::discover(model);
      corner.estimates.push_back(device::arc_estimates(model, discovery, terms, corner.sigma_glob, mismatch.rss, args.samples));
      corner.nominal.push_back(vmin::run_cell(corner.corner, cell, options, 0));
      auto samples = vmin::run_samples(corner.corner, cell, args.samples, args.seed, options);
      write_file(fs::path(args.out) / "vmin_mc" / name / (cell_name + ".json"), vmin::to_json(samples).dump(1) + "\n");

      std::vector<double> n1, n2, p1, p2;
      for (const auto& sample : samples.samples) {
        n1.push_back(sample.vt_n1);
        n2.push_back(sample.vt_n2);
        p1.push_back(sample.vt_p1);
        p2.push_back(sample.vt_p2);
      }
      corner.pairs.push_back({vmin::pair_test(n1, n2, mismatch_n, reference_count, global_n, global_count),
                              vmin::pair_test(p1, p2, mismatch_p, reference_count, global_p, global_count)});
      std::printf("%s %s: %d samples, %.1f s\n", name.c_str(), cell_name.c_str(), args.samples, samples.seconds);
      std::fflush(stdout);
      corner.cells.push_back(std::move(samples));
    }
    results.push_back(std::move(corner));
  }

  std::string run = "seeds " + std::to_string(args.seed) + " to " + std::to_string(args.seed + args.samples - 1) + " of";
  for (const auto& name : args.names) run += " " + name;
  run += " at";
  for (const auto& name : corners) run += " " + name;
  write_file(args.report, vmin::monte_carlo_report(results, args.samples, args.seed, run));
  int misses = 0;
  for (const auto& corner : results) {
    for (const auto& miss : vmin::monte_carlo_misses(corner)) {
      std::printf("miss: %s\n", miss.c_str());
      ++misses;
    }
  }
  return misses == 0 ? 0 : 3;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    Arguments args = parse(argc, argv);
    if (args.command == "discover") return discover(args);
    if (args.command == "prove") return prove(args);
    if (args.command == "characterise") return characterise_cells(args);
    if (args.command == "merge") return merge(args);
    if (args.command == "compare-kit") return compare_kit(args);
    if (args.command == "replay") return replay(args);
    if (args.command == "paths") return paths(args);
    if (args.command == "chain") return chain(args);
    if (args.command == "offset") return offset(args);
    if (args.command == "formats") return formats(args);
    if (args.command == "map") return map(args);
    if (args.command == "devices") return devices(args);
    if (args.command == "equation") return equation(args);
    if (args.command == "vmin") return vmin_cells(args);
    if (args.command == "monte-carlo") return monte_carlo(args);
    usage("unknown command " + args.command);
  } catch (const std::exception& error) {
    std::cerr << "probearc: " << error.what() << "\n";
    return 1;
  } catch (...) {
    std::cerr << "probearc: stopped by an exception of unknown type\n";
    return 1;
  }
}
