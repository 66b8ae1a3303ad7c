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
#include "liberty/liberty.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using namespace probearc;

namespace {

struct Arguments {
  std::string command;
  std::string corner = "tt";
  std::string netlist;
  std::string out = "build";
  std::string output_file;
  std::string report;
  std::string sta_log, spice_log;
  int workers = 1;
  int points_per_deck = 0;                  // 0 keeps the characteriser's own
  std::string pair;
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
    "options: --out FOLDER (default build), --netlist F (default: the kit's SPICE under $PDK_ROOT), -j N workers\n";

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
    if (word == "--corner") args.corner = value();
    else if (word == "--netlist") args.netlist = value();
    else if (word == "--out") args.out = value();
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
  if (args.netlist.empty()) args.netlist = netlist::default_netlist_path();
  return args;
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
  options.decks_dir = fs::absolute("decks").string();
  options.workers = args.workers;
  if (args.points_per_deck > 0) options.points_per_deck = args.points_per_deck;
  options.pair_related = args.pair;
  return options;
}

int discover(const Arguments& args) {
  if (args.names.empty()) usage("discover needs at least one cell");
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

int characterise_cells(const Arguments& args) {
  if (args.names.empty()) usage("characterise needs at least one cell");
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
      write_file(folder / (name + ".lib"), liberty::write_cell(characteriser.to_liberty(record)));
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
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  auto corner = characterise::corner_by_name(args.corner);
  return checks::compare_kit(corner, args.netlist, args.names.front(), cells, args.report);
}

int replay(const Arguments& args) {
  if (args.names.size() < 2 || args.report.empty()) usage("replay needs --report FILE, a library and cells");
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  checks::ReplaySetup setup;
  setup.netlist = fs::absolute(args.netlist).string();
  setup.out_dir = fs::absolute(args.out).string();
  setup.decks_dir = fs::absolute("decks").string();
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
  std::vector<std::string> cells(args.names.begin() + 1, args.names.end());
  checks::ReplaySetup setup;
  setup.netlist = fs::absolute(args.netlist).string();
  setup.out_dir = fs::absolute(args.out).string();
  setup.decks_dir = fs::absolute("decks").string();
  setup.workers = args.workers;
  checks::ReplayBench bench(characterise::corner_by_name(args.corner), setup);
  checks::OffsetSetup runs;
  runs.tcl = fs::absolute("sta/tristate_offset.tcl").string();
  runs.run_folder = (fs::absolute(args.out) / "offset" / args.corner).string();
  return checks::tristate_offset(bench, args.names.front(), cells, args.report, runs);
}

int map(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() != 2)
    usage("map needs -o FOLDER, --report FILE, a library and a design");
  checks::MapSetup setup;
  setup.map_script = fs::absolute("sta/map.tcl").string();
  setup.prove_script = fs::absolute("sta/map_prove.tcl").string();
  setup.run_folder = args.output_file;
  return checks::map_check(args.names[1], args.names[0], args.report, setup);
}

int formats(const Arguments& args) {
  if (args.output_file.empty() || args.report.empty() || args.names.size() < 3)
    usage("formats needs -o FOLDER, --report FILE, a chain description, a library and cell files");
  checks::FormatsSetup setup;
  setup.sdf_tcl = fs::absolute("sta/sdf_path.tcl").string();
  setup.read_all_tcl = fs::absolute("sta/read_all.tcl").string();
  setup.corner = args.corner;
  setup.netlist = args.netlist;
  setup.folder = args.output_file;
  std::vector<std::string> cells(args.names.begin() + 2, args.names.end());
  return checks::formats(setup, args.names[0], args.names[1], cells, args.report);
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
    usage("unknown command " + args.command);
  } catch (const std::exception& error) {
    std::cerr << "probearc: " << error.what() << "\n";
    return 1;
  } catch (...) {
    std::cerr << "probearc: stopped by an exception of unknown type\n";
    return 1;
  }
}
