#include "checks/paths.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/liberty.hpp"
#include "logic/expression.hpp"
#include "netlist/netlist.hpp"

namespace probearc::checks {

namespace {

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

bool contains(const std::string& text, const std::string& needle) {
  return text.find(needle) != std::string::npos;
}

// OpenSTA writes "Error: ..." and "Warning 1142: ...". The match is case
// sensitive because the banner's "WARRANTY" would otherwise count.
bool is_sta_problem(const std::string& line) {
  return contains(line, "Error") || contains(line, "Warning");
}

bool is_spice_problem(const std::string& line) {
  static const char* const needles[] = {
      "error",     "warning",          "failed",             "out of interval", "no such vector",
      "not found", "no such variable", "timestep too small", "singular matrix", "aborted",
      "fatal",     "interrupted",
  };
  const std::string folded = lower(line);
  for (const char* needle : needles) {
    if (contains(folded, needle)) return true;
  }
  return false;
}

bool is_command_line(const std::vector<std::string>& words) {
  return words.size() >= 2 && words[0] == "probearc" && words[1] == "command";
}

// Reads the path lines of one log into values in the log's own unit.
std::map<std::string, double> read_paths(const std::string& text, const std::string& source,
                                         bool (*is_problem)(const std::string&), const std::string& tool) {
  const auto& names = timed_path_names();
  std::map<std::string, double> values;
  std::map<std::string, int> first_line;
  const auto lines = split_lines(text);

  for (size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    const std::string& line = lines[index];
    const auto words = split_words(line);
    if (is_command_line(words)) continue;
    if (is_problem(line)) throw Error(source, number, tool + " reported: " + line);
    if (words.empty() || words[0] != "probearc") continue;

    if (words.size() != 5 || words[1] != "path" || words[3] != "=")
      throw Error(source, number, "garbled result line: " + line);
    const std::string& name = words[2];
    if (std::find(names.begin(), names.end(), name) == names.end())
      throw Error(source, number, "unknown path '" + name + "'");
    if (first_line.count(name))
      throw Error(source, number, "path " + name + " repeated (first on line " + std::to_string(first_line[name]) + ")");

    const std::string& field = words[4];
    char* end = nullptr;
    const double value = std::strtod(field.c_str(), &end);
    if (end != field.c_str() + field.size() || !std::isfinite(value))
      throw Error(source, number, "path " + name + " has no number: '" + field + "'");
    if (value <= 0) throw Error(source, number, "path " + name + " delay is not positive: " + field);
    values[name] = value;
    first_line[name] = number;
  }

  for (const auto& name : names) {
    if (!values.count(name)) throw Error(source + ": no result for path " + name);
  }
  return values;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw Error("read of " + path + " failed");
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  const std::filesystem::path target(path);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
  std::ofstream out(path);
  if (!out) throw Error("cannot write " + path);
  out << text;
  if (!out) throw Error("write to " + path + " failed");
}

std::string fixed(double value, int digits) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(digits) << value;
  return text.str();
}

std::string percent(double fraction) {
  std::ostringstream text;
  text << std::showpos << std::fixed << std::setprecision(2) << 100 * fraction << "%";
  return text.str();
}

std::string bound_text(double bound) {
  std::ostringstream text;
  text << 100 * bound << "%";
  return text.str();
}

void check_bound(double bound) {
  if (!std::isfinite(bound) || bound <= 0) throw Error("timed path bound must be a positive fraction, not " + std::to_string(bound));
}

// CHAIN PLACEMENT
bool is_identifier(const std::string& word) {
  if (word.empty() || !std::isalpha(static_cast<unsigned char>(word[0]))) return false;
  return std::all_of(word.begin(), word.end(), [](unsigned char c) { return std::isalnum(c) || c == '_'; });
}

// One instance of a stage, with the nets on its path pin and its output.
struct Placed {
  std::string instance;
  const ChainStage* stage = nullptr;
  std::string output_pin;
  std::string from, to;
};

// The short chain runs the stages once to out, and the long chain twice to out_long.
std::vector<Placed> place(const Chain& chain, bool long_chain) {
  const size_t passes = long_chain ? 2 : 1;
  const size_t count = passes * chain.stages.size();
  const std::string prefix = long_chain ? "l" : "s";
  std::vector<Placed> placed;
  std::string from = "in";
  for (size_t index = 0; index < count; ++index) {
    const size_t stage = index % chain.stages.size();
    Placed item;
    item.stage = &chain.stages[stage];
    item.output_pin = chain.outputs[stage];
    item.instance = prefix + "_" + item.stage->name;
    if (long_chain) item.instance += "_" + std::to_string(index / chain.stages.size() + 1);
    item.from = from;
    item.to = index + 1 == count ? (long_chain ? "out_long" : "out") : prefix + std::to_string(index + 1);
    from = item.to;
    placed.push_back(item);
  }
  return placed;
}

std::string joined(const std::vector<std::string>& words, const std::string& separator) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : separator) + word;
  return text;
}

std::vector<std::string> stage_names(const std::vector<ChainStage>& stages) {
  std::vector<std::string> names;
  for (const auto& stage : stages) names.push_back(stage.name);
  return names;
}

std::string edge_after(const std::string& edge, bool inverting) {
  if (!inverting) return edge;
  return edge == "rise" ? "fall" : "rise";
}

}  // namespace

const std::vector<std::string>& timed_path_names() {
  static const std::vector<std::string> names = {"rise", "fall", "long_rise", "long_fall"};
  return names;
}

std::vector<PathResult> compare_paths(const std::string& sta_log_text, const std::string& spice_log_text,
                                      double bound, const std::string& sta_source,
                                      const std::string& spice_source) {
  check_bound(bound);
  const auto sta = read_paths(sta_log_text, sta_source, is_sta_problem, "OpenSTA");
  const auto spice = read_paths(spice_log_text, spice_source, is_spice_problem, "ngspice");

  std::vector<PathResult> results;
  for (const auto& name : timed_path_names()) {
    PathResult result;
    result.name = name;
    result.sta_ns = sta.at(name);
    result.spice_ns = spice.at(name) * 1e9;
    result.error = (result.sta_ns - result.spice_ns) / result.spice_ns;
    result.pass = std::fabs(result.error) <= bound;
    results.push_back(result);
  }
  return results;
}

std::vector<std::string> logged_commands(const std::string& log_text, const std::string& source) {
  std::vector<std::string> commands;
  for (const auto& line : split_lines(log_text)) {
    if (!is_command_line(split_words(line))) continue;
    const size_t equals = line.find('=');
    std::string command = equals == std::string::npos ? "" : line.substr(equals + 1);
    command.erase(0, command.find_first_not_of(" \t"));
    if (command.empty()) throw Error(source + ": empty command line: " + line);
    commands.push_back(command);
  }
  if (commands.empty()) throw Error(source + ": no 'probearc command = ...' line, so the run cannot be named");
  return commands;
}

std::string paths_report(const std::vector<PathResult>& results, double bound,
                         const std::vector<std::string>& commands, const std::string& sta_log,
                         const std::string& spice_log) {
  std::ostringstream out;
  const auto misses = std::count_if(results.begin(), results.end(), [](const PathResult& r) { return !r.pass; });

  out << "# Timed paths\n\n"
      << "OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and "
      << "ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC "
      << "operating point. A stage whose cell the library lacks is left out of both. Each path delay must lie within "
      << bound_text(bound) << " of the ngspice value.\n\n"
      << "| path | OpenSTA (ns) | ngspice (ns) | error | result |\n"
      << "|---|---|---|---|---|\n";
  for (const auto& result : results) {
    out << "| " << result.name << " | " << fixed(result.sta_ns, 4) << " | " << fixed(result.spice_ns, 4) << " | "
        << percent(result.error) << " | " << (result.pass ? "pass" : "miss") << " |\n";
  }
  out << "\n";
  if (misses == 0)
    out << "All " << results.size() << " paths pass.\n\n";
  else
    out << misses << " of " << results.size() << " paths miss the bound, so the check fails.\n\n";

  out << "## Runs\n\n"
      << "The numbers were read from " << sta_log << " and " << spice_log << " by `probearc paths`, "
      << "and the logs were made by:\n\n";
  for (const auto& command : commands) out << "- `" << command << "`\n";
  return out.str();
}

int timed_paths(const std::string& sta_log, const std::string& spice_log, const std::string& report, double bound) {
  try {
    const std::string sta_text = read_text(sta_log);
    const std::string spice_text = read_text(spice_log);
    const auto results = compare_paths(sta_text, spice_text, bound, sta_log, spice_log);
    auto commands = logged_commands(sta_text, sta_log);
    const auto spice_commands = logged_commands(spice_text, spice_log);
    commands.insert(commands.end(), spice_commands.begin(), spice_commands.end());

    write_text(report, paths_report(results, bound, commands, sta_log, spice_log));
    int status = 0;
    for (const auto& result : results) {
      std::cout << "timed path " << result.name << ": OpenSTA " << fixed(result.sta_ns, 4) << " ns, ngspice "
                << fixed(result.spice_ns, 4) << " ns, " << percent(result.error) << ", "
                << (result.pass ? "pass" : "miss") << "\n";
      if (!result.pass) status = 1;
    }
    return status;
  } catch (const Error& error) {
    write_text(report, "# Timed paths\n\nThe check could not run, so it fails:\n\n    " + std::string(error.what()) +
                           "\n\nLogs: " + sta_log + " and " + spice_log + ".\n");
    throw;
  }
}

// CHAIN DESCRIPTION
std::vector<ChainStage> parse_chain(const std::string& text, const std::string& source) {
  std::vector<ChainStage> stages;
  std::map<std::string, int> first_line;
  const auto lines = split_lines(text);

  for (size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    std::string line = lines[index];
    line = line.substr(0, line.find('#'));
    const auto words = split_words(line);
    if (words.empty()) continue;
    if (words.size() < 3) throw Error(source, number, "a stage needs a name, a cell and a path pin: " + lines[index]);

    ChainStage stage;
    stage.name = words[0];
    stage.cell = words[1];
    stage.path_pin = words[2];
    stage.line = number;
    for (const auto* word : {&stage.name, &stage.cell, &stage.path_pin}) {
      if (!is_identifier(*word)) throw Error(source, number, "'" + *word + "' is not a name");
    }
    if (first_line.count(stage.name))
      throw Error(source, number, "stage " + stage.name + " repeated (first on line " + std::to_string(first_line[stage.name]) + ")");

    std::set<std::string> pins = {stage.path_pin};
    for (size_t word = 3; word < words.size(); ++word) {
      const std::string& tie = words[word];
      const size_t equals = tie.find('=');
      const std::string pin = tie.substr(0, equals);
      const std::string level = equals == std::string::npos ? "" : tie.substr(equals + 1);
      if (!is_identifier(pin) || (level != "0" && level != "1"))
        throw Error(source, number, "a tie is PIN=0 or PIN=1, not '" + tie + "'");
      if (!pins.insert(pin).second)
        throw Error(source, number, "pin " + pin + " of stage " + stage.name + " is named twice");
      stage.ties.emplace_back(pin, level == "1");
    }
    first_line[stage.name] = number;
    stages.push_back(stage);
  }

  if (stages.empty()) throw Error(source + ": the chain description holds no stage");
  return stages;
}

// LIBRARY CELLS
std::map<std::string, ChainCell> chain_cells(const std::string& liberty_path) {
  const liberty::Group root = liberty::parse_file(liberty_path);
  if (root.type != "library") throw Error(liberty_path, root.line, "top-level group is " + root.type + ", not library");

  auto value_of = [](const liberty::Group& group, const std::string& name) -> std::string {
    for (const auto& attribute : group.attributes) {
      if (attribute.name == name && !attribute.values.empty()) return attribute.values.front();
    }
    return "";
  };

  std::map<std::string, ChainCell> cells;
  for (const auto& group : root.groups) {
    if (group.type != "cell") continue;
    if (group.names.size() != 1) throw Error(liberty_path, group.line, "cell group must have one name");
    ChainCell cell;
    cell.name = group.names[0];
    int outputs = 0;
    for (const auto& pin : group.groups) {
      if (pin.type != "pin") continue;
      const std::string direction = value_of(pin, "direction");
      for (const auto& name : pin.names) {
        if (direction == "input") cell.inputs.push_back(name);
        if (direction != "output") continue;
        ++outputs;
        cell.output = name;
        cell.function = value_of(pin, "function");
        cell.three_state = value_of(pin, "three_state");
      }
    }
    // A cell with other than one output cannot be a stage, and build_chain says so.
    if (outputs != 1) cell.output.clear();
    if (!cells.emplace(cell.name, cell).second) throw Error(liberty_path, group.line, "cell " + cell.name + " repeated");
  }
  return cells;
}

// CHAIN
Chain build_chain(const std::vector<ChainStage>& stages, const std::map<std::string, ChainCell>& cells) {
  Chain chain;
  for (const auto& stage : stages) {
    const auto found = cells.find(stage.cell);
    if (found == cells.end()) {
      chain.left_out.push_back(stage);
      continue;
    }
    const ChainCell& cell = found->second;
    const std::string where = "stage " + stage.name + " (" + stage.cell + ", line " + std::to_string(stage.line) + ")";
    if (cell.output.empty()) throw Error(where + ": the cell has not exactly one output");
    if (cell.function.empty()) throw Error(where + ": output " + cell.output + " has no function");

    std::map<std::string, bool> values;
    for (const auto& [pin, level] : stage.ties) {
      if (std::find(cell.inputs.begin(), cell.inputs.end(), pin) == cell.inputs.end())
        throw Error(where + ": " + pin + " is not an input of the cell");
      values[pin] = level;
    }
    if (std::find(cell.inputs.begin(), cell.inputs.end(), stage.path_pin) == cell.inputs.end())
      throw Error(where + ": path pin " + stage.path_pin + " is not an input of the cell");
    for (const auto& input : cell.inputs) {
      if (input != stage.path_pin && !values.count(input)) throw Error(where + ": input " + input + " is not tied");
    }

    const auto function = logic::Expression::parse(cell.function);
    const auto three_state = cell.three_state.empty() ? std::optional<logic::Expression>()
                                                      : logic::Expression::parse(cell.three_state);
    bool output_at[2];
    for (bool level : {false, true}) {
      values[stage.path_pin] = level;
      output_at[level] = function.evaluate(values);
      if (three_state && three_state->evaluate(values))
        throw Error(where + ": the ties leave output " + cell.output + " in high impedance");
    }
    if (output_at[0] == output_at[1])
      throw Error(where + ": with these ties " + cell.output + " does not follow " + stage.path_pin);

    chain.stages.push_back(stage);
    chain.outputs.push_back(cell.output);
    chain.inverting.push_back(!output_at[1]);
    chain.short_inverting = chain.short_inverting != !output_at[1];
  }

  if (chain.stages.empty())
    throw Error("no stage of the chain is in the library (left out: " + joined(stage_names(chain.left_out), ", ") + ")");
  return chain;
}

// GENERATED FILES
std::string chain_verilog(const Chain& chain) {
  std::ostringstream out;
  out << "// Timed-path chain of " << joined(stage_names(chain.stages), ", ");
  if (!chain.left_out.empty()) out << ", without " << joined(stage_names(chain.left_out), ", ");
  out << "\nmodule chain (in, out, out_long);\n"
      << "  input in;\n  output out;\n  output out_long;\n\n";

  for (bool long_chain : {false, true}) {
    std::vector<std::string> wires;
    const auto placed = place(chain, long_chain);
    for (size_t index = 0; index + 1 < placed.size(); ++index) wires.push_back(placed[index].to);
    if (!wires.empty()) out << "  wire " << joined(wires, ", ") << ";\n";
  }

  for (bool long_chain : {false, true}) {
    out << "\n  // " << (long_chain ? "LONG CHAIN" : "SHORT CHAIN") << "\n";
    for (const auto& item : place(chain, long_chain)) {
      out << "  " << item.stage->cell << " " << item.instance << " (." << item.stage->path_pin << "(" << item.from << ")";
      for (const auto& [pin, level] : item.stage->ties) out << ", ." << pin << "(1'b" << (level ? "1" : "0") << ")";
      out << ", ." << item.output_pin << "(" << item.to << "));\n";
    }
  }
  out << "endmodule\n";
  return out.str();
}

std::string chain_tcl(const Chain& chain) {
  std::ostringstream out;
  out << "set chain_stages {" << joined(stage_names(chain.stages), " ") << "}\n"
      << "set left_out_stages {" << joined(stage_names(chain.left_out), " ") << "}\n";

  std::vector<std::string> pins;
  for (bool long_chain : {false, true}) {
    for (const auto& item : place(chain, long_chain)) {
      pins.push_back(item.instance);
      pins.push_back(item.stage->path_pin);
    }
  }
  out << "set path_pins {" << joined(pins, " ") << "}\n";

  // The long chain runs the stages twice, so it always ends on its own edge.
  out << "set timed_paths {\n";
  for (const std::string edge : {"rise", "fall"})
    out << "  " << edge << " " << edge << " " << edge_after(edge, chain.short_inverting) << " out\n";
  for (const std::string edge : {"rise", "fall"}) out << "  long_" << edge << " " << edge << " " << edge << " out_long\n";
  out << "}\n";
  return out.str();
}

std::string chain_deck(const Chain& chain, const std::map<std::string, std::vector<std::string>>& ports) {
  std::ostringstream out;
  out << "* Timed-path chain of " << joined(stage_names(chain.stages), ", ") << " at transistor level\n"
      << ".lib cornerMOSlv.lib mos_tt\n"
      << ".include sg13g2_stdcell.spice\n"
      << ".temp 25\n"
      << ".option num_threads=1\n\n"
      << "* SUPPLIES AND CONSTANTS\n"
      << "VDD vdd 0 1.2\nVSS vss 0 0\nVONE one 0 1.2\nVZERO zero 0 0\n\n"
      << "* INPUT\n"
      << "* A rail-to-rail ramp of 0.1 ns / 0.6 = 166.67 ps takes 0.1 ns from 20% to 80%.\n"
      << "* The control block swaps vstart and vend for the falling edge, so each edge\n"
      << "* starts from its own DC operating point.\n"
      << ".param vstart=0 vend=1.2\n"
      << "VIN in 0 PWL(0 {vstart} 1n {vstart} 1.16667n {vend})\n";

  for (bool long_chain : {false, true}) {
    out << "\n* " << (long_chain ? "LONG CHAIN" : "SHORT CHAIN") << "\n";
    for (const auto& item : place(chain, long_chain)) {
      const ChainStage& stage = *item.stage;
      const auto found = ports.find(stage.cell);
      if (found == ports.end()) throw Error("no .subckt port list for " + stage.cell);

      std::map<std::string, std::string> nets = {{"VDD", "vdd"}, {"VSS", "vss"}, {stage.path_pin, item.from}, {item.output_pin, item.to}};
      for (const auto& [pin, level] : stage.ties) nets[pin] = level ? "one" : "zero";
      std::set<std::string> used;
      out << "X" << item.instance;
      for (const auto& port : found->second) {
        const auto net = nets.find(port);
        if (net == nets.end()) throw Error("port " + port + " of " + stage.cell + " is not in stage " + stage.name);
        out << " " << net->second;
        used.insert(port);
      }
      out << " " << stage.cell << "\n";
      for (const auto& [pin, net] : nets) {
        if (!used.count(pin)) throw Error(stage.cell + " has no port " + pin + " in the netlist (stage " + stage.name + ")");
      }
    }
    out << (long_chain ? "Cout_long out_long 0 10f\n" : "Cout out 0 10f\n");
  }

  // A let vector is gone after the next analysis, so each edge echoes its own
  // measures before the next transient.
  out << "\n.control\n";
  for (const std::string edge : {"rise", "fall"}) {
    out << "\n* " << (edge == "rise" ? "RISING" : "FALLING") << " INPUT\n";
    if (edge == "fall") out << "alterparam vstart=1.2\nalterparam vend=0\nreset\n";
    out << "tran 2p 6n 0 10p\n";
    const std::pair<std::string, std::string> paths[] = {
        {edge, "out"}, {"long_" + edge, "out_long"}};
    for (const auto& [name, port] : paths) {
      const std::string end_edge = port == "out" ? edge_after(edge, chain.short_inverting) : edge;
      out << "meas tran path_" << name << " trig v(in) val=0.6 " << edge << "=1 targ v(" << port << ") val=0.6 "
          << end_edge << "=1\n";
    }
    for (const auto& [name, port] : paths) out << "echo probearc path " << name << " = $&path_" << name << "\n";
  }
  out << "quit\n.endc\n.end\n";
  return out.str();
}

Chain write_chain(const std::string& description_path, const std::string& liberty_path,
                  const std::string& netlist_path, const std::string& folder) {
  const auto stages = parse_chain(read_text(description_path), description_path);
  const Chain chain = build_chain(stages, chain_cells(liberty_path));

  std::map<std::string, std::vector<std::string>> ports;
  for (const auto& stage : chain.stages) {
    if (!ports.count(stage.cell)) ports[stage.cell] = netlist::read_cell(netlist_path, stage.cell).ports;
  }

  const std::filesystem::path target(folder);
  write_text((target / "chain.v").string(), chain_verilog(chain));
  write_text((target / "chain.tcl").string(), chain_tcl(chain));
  write_text((target / "chain.sp").string(), chain_deck(chain, ports));
  return chain;
}

}  // namespace probearc::checks
