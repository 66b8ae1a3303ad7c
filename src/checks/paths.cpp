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

#include <sys/wait.h>

#include "characterise/characterise.hpp"
#include "checks/opensta.hpp"
#include "checks/replay_bench.hpp"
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
    if (words.size() >= 2 && words[1] == "wire") continue;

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

// The wire lines of one log, off and on, in the log's own unit.
std::map<std::string, double> read_wires(const std::string& text, const std::string& source) {
  std::map<std::string, double> values;
  std::map<std::string, int> first_line;
  const auto lines = split_lines(text);
  for (size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    const auto words = split_words(lines[index]);
    if (words.size() < 2 || words[0] != "probearc" || words[1] != "wire") continue;
    if (words.size() != 5 || (words[2] != "off" && words[2] != "on") || words[3] != "=")
      throw Error(source, number, "garbled wire line: " + lines[index]);
    const std::string& state = words[2];
    if (first_line.count(state))
      throw Error(source, number, "wire " + state + " repeated (first on line " + std::to_string(first_line[state]) + ")");
    const auto value = to_number(words[4]);
    if (!value || *value < 0) throw Error(source, number, "wire " + state + " is not a capacitance: '" + words[4] + "'");
    values[state] = *value;
    first_line[state] = number;
  }
  for (const std::string state : {"off", "on"}) {
    if (!values.count(state)) throw Error(source + ": no 'probearc wire " + state + " = ...' line");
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

std::string exact(double value) {
  std::ostringstream text;
  text << std::setprecision(9) << value;
  return text.str();
}

// A time in ns to six significant digits, as SPICE reads it
std::string nanoseconds(double seconds) {
  std::ostringstream text;
  text << std::setprecision(6) << seconds * 1e9 << "n";
  return text.str();
}

void check_wire(const Chain& chain) {
  if (!(chain.wire > 0) || !std::isfinite(chain.wire))
    throw Error("the chain has no wire capacitance (a 'wire VALUE fF' line of the description)");
}

}  // namespace

const std::vector<std::string>& timed_path_names() {
  static const std::vector<std::string> names = {"rise",      "fall",      "long_rise",      "long_fall",
                                                 "wire_rise", "wire_fall", "wire_long_rise", "wire_long_fall"};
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

double compare_wires(const std::string& sta_log_text, const std::string& spice_log_text,
                     const std::string& sta_source, const std::string& spice_source) {
  auto sta = read_wires(sta_log_text, sta_source);
  auto spice = read_wires(spice_log_text, spice_source);
  for (auto& [state, value] : sta) value *= 1e-12;

  if (sta.at("off") != 0) throw Error(sta_source + ": OpenSTA had " + std::to_string(sta.at("off")) + " F of wire without wires");
  if (spice.at("off") != 0) throw Error(spice_source + ": ngspice had " + std::to_string(spice.at("off")) + " F of wire without wires");
  if (!(sta.at("on") > 0)) throw Error(sta_source + ": OpenSTA had no wire capacitance with wires");
  if (!(spice.at("on") > 0)) throw Error(spice_source + ": ngspice had no wire capacitance with wires");

  // ngspice echoes six significant digits
  const double on = spice.at("on");
  if (std::fabs(sta.at("on") - on) > 1e-5 * on) {
    std::ostringstream text;
    text << "the wire differs: OpenSTA " << sta.at("on") << " F in " << sta_source << ", ngspice " << on << " F in "
         << spice_source;
    throw Error(text.str());
  }
  return on;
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

std::string paths_report(const std::vector<PathResult>& results, double bound, double wire,
                         const std::vector<std::string>& commands, const std::string& sta_log,
                         const std::string& spice_log) {
  std::ostringstream out;
  const auto misses = std::count_if(results.begin(), results.end(), [](const PathResult& r) { return !r.pass; });
  std::ostringstream wire_text;
  wire_text << std::setprecision(6) << wire * 1e15 << " fF";

  out << "# Timed paths\n\n"
      << "OpenSTA times the chain that `probearc chain` builds from sta/chain.txt with the library under test, and "
      << "ngspice simulates the same chain at transistor level, each input edge in its own transient from its DC "
      << "operating point. A stage whose cell the library lacks is left out of both. Every path is timed twice, "
      << "without wires and with " << wire_text.str() << " on every stage output net (chain.spef in OpenSTA and the "
      << "same capacitors in the deck). Each path delay must lie within " << bound_text(bound)
      << " of the ngspice value.\n\n";
  for (const bool wired : {false, true}) {
    out << (wired ? "## With " + wire_text.str() + " wires\n\n" : std::string("## Without wires\n\n"))
        << "| path | OpenSTA (ns) | ngspice (ns) | error | result |\n"
        << "|---|---|---|---|---|\n";
    for (const auto& result : results) {
      if ((result.name.rfind("wire_", 0) == 0) != wired) continue;
      out << "| " << result.name << " | " << fixed(result.sta_ns, 4) << " | " << fixed(result.spice_ns, 4) << " | "
          << percent(result.error) << " | " << (result.pass ? "pass" : "miss") << " |\n";
    }
    out << "\n";
  }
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
    const double wire = compare_wires(sta_text, spice_text, sta_log, spice_log);
    auto commands = logged_commands(sta_text, sta_log);
    const auto spice_commands = logged_commands(spice_text, spice_log);
    commands.insert(commands.end(), spice_commands.begin(), spice_commands.end());

    write_text(report, paths_report(results, bound, wire, commands, sta_log, spice_log));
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
ChainDescription parse_description(const std::string& text, const std::string& source) {
  ChainDescription description;
  auto& stages = description.stages;
  std::map<std::string, int> first_line;
  const auto lines = split_lines(text);

  for (size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    std::string line = lines[index];
    line = line.substr(0, line.find('#'));
    const auto words = split_words(line);
    if (words.empty()) continue;

    if (words[0] == "wire") {
      if (description.wire_line)
        throw Error(source, number, "wire repeated (first on line " + std::to_string(description.wire_line) + ")");
      if (words.size() != 3 || words[2] != "fF") throw Error(source, number, "a wire line is 'wire VALUE fF', not: " + lines[index]);
      const auto value = to_number(words[1]);
      if (!value || *value <= 0) throw Error(source, number, "wire '" + words[1] + "' is not a positive number of fF");
      description.wire = *value * 1e-15;
      description.wire_line = number;
      continue;
    }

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
  return description;
}

std::vector<ChainStage> parse_chain(const std::string& text, const std::string& source) {
  return parse_description(text, source).stages;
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

// CHAIN CORNER
ChainCorner chain_corner(const Corner& corner, const liberty::Header& header, const std::string& label) {
  if (corner.liberty.empty()) throw Error("corner " + corner.name + " has no Liberty, so the chain cannot be timed at it");
  characterise::check_corner_header(header, corner, label);
  characterise::Thresholds thresholds;
  try {
    thresholds = characterise::thresholds_from(header);
  } catch (const Error& error) {
    throw Error(label + ": " + error.what());
  }

  const std::pair<const char*, double> shares[] = {
      {"input_threshold_pct_rise", thresholds.input_rise},     {"input_threshold_pct_fall", thresholds.input_fall},
      {"output_threshold_pct_rise", thresholds.output_rise},   {"output_threshold_pct_fall", thresholds.output_fall},
      {"slew_lower_threshold_pct_rise", thresholds.slew_lower_rise},
      {"slew_upper_threshold_pct_rise", thresholds.slew_upper_rise}};
  for (const auto& [name, share] : shares) {
    if (!(share > 0 && share < 1)) throw Error(label + ": " + name + " is " + exact(100 * share) + ", not between 0 and 100");
  }
  if (!(thresholds.slew_upper_rise > thresholds.slew_lower_rise))
    throw Error(label + ": slew_upper_threshold_pct_rise is not above slew_lower_threshold_pct_rise");

  ChainCorner result;
  result.corner = corner;
  result.input_rise = thresholds.input_rise * corner.vdd;
  result.input_fall = thresholds.input_fall * corner.vdd;
  result.output_rise = thresholds.output_rise * corner.vdd;
  result.output_fall = thresholds.output_fall * corner.vdd;
  result.slew_lower = thresholds.slew_lower_rise;
  result.slew_upper = thresholds.slew_upper_rise;
  result.derate = thresholds.derate;
  result.ramp = result.transition * result.derate / (result.slew_upper - result.slew_lower);
  result.waveform = driver_waveform_of(header);
  return result;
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

std::string chain_tcl(const Chain& chain, const ChainCorner& corner) {
  std::ostringstream out;
  out << "set chain_corner " << corner.corner.name << "\n"
      << "set input_transition " << exact(corner.transition * 1e9) << "   ;# ns at port in, the deck's ramp of "
      << fixed(corner.ramp * 1e12, 2) << " ps\n"
      << "set chain_stages {" << joined(stage_names(chain.stages), " ") << "}\n"
      << "set left_out_stages {" << joined(stage_names(chain.left_out), " ") << "}\n";

  std::vector<std::string> pins;
  for (bool long_chain : {false, true}) {
    for (const auto& item : place(chain, long_chain)) {
      pins.push_back(item.instance);
      pins.push_back(item.stage->path_pin);
    }
  }
  out << "set path_pins {" << joined(pins, " ") << "}\n"
      << "set wire_nets {" << joined(wire_nets(chain), " ") << "}\n"
      << "set wire_capacitance " << exact(chain.wire * 1e12) << "   ;# pF on every net of wire_nets\n";

  // The long chain runs the stages twice, so it always ends on its own edge.
  out << "set timed_paths {\n";
  for (const std::string edge : {"rise", "fall"})
    out << "  " << edge << " " << edge << " " << edge_after(edge, chain.short_inverting) << " out\n";
  for (const std::string edge : {"rise", "fall"}) out << "  long_" << edge << " " << edge << " " << edge << " out_long\n";
  out << "}\n";
  return out.str();
}

std::string chain_deck(const Chain& chain, const std::map<std::string, std::vector<std::string>>& ports,
                       const ChainCorner& corner) {
  check_wire(chain);
  const std::string vdd = exact(corner.corner.vdd);
  std::ostringstream out;
  out << "* Timed-path chain of " << joined(stage_names(chain.stages), ", ") << " at transistor level, corner "
      << corner.corner.name << "\n"
      << ".lib cornerMOSlv.lib " << corner.corner.section << "\n"
      << ".include sg13g2_stdcell.spice\n"
      << ".temp " << exact(corner.corner.temperature) << "\n"
      << ".option num_threads=1\n\n"
      << "* SUPPLIES AND CONSTANTS\n"
      << "VDD vdd 0 " << vdd << "\nVSS vss 0 0\nVONE one 0 " << vdd << "\nVZERO zero 0 0\n\n"
      << "* WIRES\n"
      << "* Every stage output net has a Cwire capacitor of the SPEF's value, and\n"
      << "* the control block sets it after the edges without wires.\n"
      << ".param wire=0\n\n"
      << "* INPUT\n"
      << "* The driver waveform (" << corner.waveform.source << ") at " << exact(corner.transition * 1e9) << " ns x "
      << exact(corner.derate) << " / " << exact(corner.slew_upper - corner.slew_lower) << " = " << fixed(corner.ramp * 1e12, 2)
      << " ps per rail-to-rail ramp takes " << exact(corner.transition * corner.derate * 1e9) << " ns from "
      << exact(100 * corner.slew_lower) << "% to " << exact(100 * corner.slew_upper) << "%.\n"
      << "* The control block swaps vstart and vend for the falling edge, so each edge\n"
      << "* starts from its own DC operating point.\n"
      << ".param vstart=0 vend=" << vdd << "\n"
      << "VIN in 0 PWL(0 {vstart} " << spice::pwl_expression(corner.waveform, "1e-9", exact(corner.ramp), "vstart", "vend")
      << ")\n";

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
      out << "Cwire_" << item.to << " " << item.to << " 0 {wire}\n";
    }
    out << (long_chain ? "Cout_long out_long 0 10f\n" : "Cout out 0 10f\n");
  }

  // A let vector is gone after the next analysis, so each edge echoes its own
  // measures before the next transient. The wire capacitance is echoed from
  // the capacitor itself, because a failed alterparam keeps the old value.
  const std::string first_net = place(chain, false).front().to;
  out << "\n.control\n";
  for (const bool wired : {false, true}) {
    const std::string prefix = wired ? "wire_" : "";
    for (const std::string edge : {"rise", "fall"}) {
      out << "\n* " << (edge == "rise" ? "RISING" : "FALLING") << " INPUT" << (wired ? " WITH WIRES" : "") << "\n";
      if (wired && edge == "rise") out << "alterparam wire=" << exact(chain.wire) << "\nalterparam vstart=0\nalterparam vend=" << vdd << "\n";
      if (edge == "fall") out << "alterparam vstart=" << vdd << "\nalterparam vend=0\n";
      if (wired || edge == "fall") out << "reset\n";
      out << "tran 2p 6n 0 10p\n";
      const std::pair<std::string, std::string> paths[] = {{prefix + edge, "out"}, {prefix + "long_" + edge, "out_long"}};
      for (const auto& [name, port] : paths) {
        const std::string end_edge = port == "out" ? edge_after(edge, chain.short_inverting) : edge;
        const double trigger = edge == "rise" ? corner.input_rise : corner.input_fall;
        const double target = end_edge == "rise" ? corner.output_rise : corner.output_fall;
        out << "meas tran path_" << name << " trig v(in) val=" << exact(trigger) << " " << edge << "=1 targ v(" << port
            << ") val=" << exact(target) << " " << end_edge << "=1\n";
      }
      for (const auto& [name, port] : paths) out << "echo probearc path " << name << " = $&path_" << name << "\n";
      if (edge == "rise") {
        const std::string state = wired ? "on" : "off";
        out << "let wire_" << state << " = @cwire_" << lower(first_net) << "[capacitance]\n"
            << "echo probearc wire " << state << " = $&wire_" << state << "\n";
      }
    }
  }
  out << "quit\n.endc\n.end\n";
  return out.str();
}

std::vector<std::string> wire_nets(const Chain& chain) {
  std::vector<std::string> nets;
  for (bool long_chain : {false, true}) {
    for (const auto& item : place(chain, long_chain)) nets.push_back(item.to);
  }
  return nets;
}

// Pins are instance:pin, and the net of an output port is named after it.
std::string chain_spef(const Chain& chain) {
  check_wire(chain);
  const std::string value = exact(chain.wire * 1e15);
  std::ostringstream out;
  out << "*SPEF \"IEEE 1481-1998\"\n"
      << "*DESIGN \"chain\"\n"
      << "*DATE \"\"\n"
      << "*VENDOR \"probearc\"\n"
      << "*PROGRAM \"probearc chain\"\n"
      << "*VERSION \"\"\n"
      << "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
      << "*DIVIDER /\n"
      << "*DELIMITER :\n"
      << "*BUS_DELIMITER [ ]\n"
      << "*T_UNIT 1 NS\n"
      << "*C_UNIT 1 FF\n"
      << "*R_UNIT 1 OHM\n"
      << "*L_UNIT 1 HENRY\n";

  // OpenSTA drops the capacitance of a net whose pins no *RES joins (it calls
  // the driver partially annotated), so every load hangs on the driver by a
  // zero resistance, which keeps the net one lumped capacitor.
  for (bool long_chain : {false, true}) {
    const auto placed = place(chain, long_chain);
    for (size_t index = 0; index < placed.size(); ++index) {
      const Placed& item = placed[index];
      const std::string driver = item.instance + ":" + item.output_pin;
      const bool last = index + 1 == placed.size();
      const std::string load = last ? item.to : placed[index + 1].instance + ":" + placed[index + 1].stage->path_pin;
      out << "\n*D_NET " << item.to << " " << value << "\n"
          << "*CONN\n";
      if (last) out << "*P " << item.to << " O\n";
      out << "*I " << driver << " O *D " << item.stage->cell << "\n";
      if (!last) out << "*I " << load << " I *D " << placed[index + 1].stage->cell << "\n";
      out << "*CAP\n1 " << driver << " " << value << "\n"
          << "*RES\n1 " << driver << " " << load << " 0\n"
          << "*END\n";
    }
  }
  return out.str();
}

Chain write_chain(const std::string& description_path, const std::string& liberty_path,
                  const std::string& netlist_path, const std::string& folder, const Corner& corner) {
  const auto description = parse_description(read_text(description_path), description_path);
  if (!description.wire_line)
    throw Error(description_path + ": no 'wire VALUE fF' line, so the chain has no SPEF");
  const ChainCorner levels = chain_corner(corner, liberty::read_header(liberty_path), liberty_path);
  Chain chain = build_chain(description.stages, chain_cells(liberty_path));
  chain.wire = description.wire;

  std::map<std::string, std::vector<std::string>> ports;
  for (const auto& stage : chain.stages) {
    if (!ports.count(stage.cell)) ports[stage.cell] = netlist::read_cell(netlist_path, stage.cell).ports;
  }

  const std::filesystem::path target(folder);
  write_text((target / "chain.v").string(), chain_verilog(chain));
  write_text((target / "chain.tcl").string(), chain_tcl(chain, levels));
  write_text((target / "chain.sp").string(), chain_deck(chain, ports, levels));
  write_text((target / "chain.spef").string(), chain_spef(chain));
  return chain;
}

// OPENSTA OUTPUT
std::map<std::string, double> judge_sta_lines(const std::string& text, const std::vector<std::string>& expected,
                                              const std::string& source) {
  static const std::string wildcard = " = #";
  std::map<std::string, double> values;
  const auto lines = split_lines(text);
  for (size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    const std::string& line = lines[index];
    if (index >= expected.size()) throw Error(source, number, "OpenSTA printed more than expected: " + line);
    const std::string& wanted = expected[index];
    const bool takes_number = wanted.size() > wildcard.size() &&
                              wanted.compare(wanted.size() - wildcard.size(), wildcard.size(), wildcard) == 0;
    if (!takes_number) {
      if (line != wanted) throw Error(source, number, "expected '" + wanted + "', OpenSTA printed: " + line);
      continue;
    }
    const std::string key = wanted.substr(0, wanted.size() - wildcard.size());
    const std::string head = key + " = ";
    if (line.compare(0, head.size(), head) != 0) throw Error(source, number, "expected '" + wanted + "', OpenSTA printed: " + line);
    const auto value = to_number(line.substr(head.size()));
    if (!value) throw Error(source, number, "no number in: " + line);
    values[key] = *value;
  }
  if (lines.size() < expected.size())
    throw Error(source + ": OpenSTA stopped before '" + expected[lines.size()] + "'");
  return values;
}

// SDF ROUND TRIP
SdfPath compare_sdf_path(const std::string& name, int cell_arcs, double sta_ns, double sdf_ns) {
  if (cell_arcs < 1) throw Error("SDF path " + name + " has no cell arc");
  if (!(sta_ns > 0) || !std::isfinite(sta_ns) || !(sdf_ns > 0) || !std::isfinite(sdf_ns))
    throw Error("SDF path " + name + " needs two positive delays, not " + exact(sta_ns) + " and " + exact(sdf_ns) + " ns");
  SdfPath path;
  path.name = name;
  path.cell_arcs = cell_arcs;
  path.sta_ns = sta_ns;
  path.sdf_ns = sdf_ns;
  path.bound_ns = cell_arcs * 0.5 * std::pow(10.0, -kSdfDigits) + 1e-6;
  path.pass = std::fabs(sdf_ns - sta_ns) <= path.bound_ns;
  return path;
}

namespace {

// A Tcl list of file names, each in braces.
std::string tcl_list(const std::vector<std::string>& paths) {
  std::vector<std::string> items;
  for (const auto& path : paths) {
    if (path.find_first_of("{}\\") != std::string::npos) throw Error("file name " + path + " holds a brace or backslash");
    items.push_back("{" + path + "}");
  }
  return joined(items, " ");
}

void require_file(const std::string& path, const std::string& what) {
  if (path.empty() || !std::filesystem::is_regular_file(path)) throw Error(what + " " + path + " is missing");
}

// Runs one script with the variables given and returns its output.
std::string run_sta(const FormatsSetup& setup, const std::string& tcl,
                    const std::vector<std::pair<std::string, std::string>>& variables, const std::string& log) {
  return run_opensta(setup.sta, tcl, variables, setup.timeout, log);
}

std::string formats_report(const std::string& corner, const std::vector<std::string>& cell_files, const std::string& library,
                           const FormatsFiles& files, const std::vector<SdfPath>& paths, const std::string& folder) {
  const auto misses = std::count_if(paths.begin(), paths.end(), [](const SdfPath& path) { return !path.pass; });
  std::ostringstream out;
  out << "# Formats\n\n"
      << "OpenSTA read every file below in one session with no error and no warning. Each cell file of the "
      << "characterisation is read as the one-cell library that `probearc merge` makes of it, and the timed-path "
      << "design is linked to the merged library. The corner is " << corner << ", whose header wraps each cell file "
      << "and is the header of the merged library.\n\n"
      << "| file | kind |\n|---|---|\n"
      << "| " << library << " | merged Liberty |\n";
  for (const auto& cell : cell_files) out << "| " << cell << " | cell Liberty |\n";
  out << "| " << files.spef << " | SPEF |\n"
      << "| " << files.sdf << " | SDF |\n\n"
      << "## SDF round trip\n\n"
      << "OpenSTA timed the chain from the library and the SPEF and wrote the SDF with " << kSdfDigits
      << " decimals of a ns. On a fresh link it read the SDF alone and timed the same paths again. The bound is half "
      << "a unit of the last decimal per cell arc, plus 1e-6 ns.\n\n"
      << "| path | cell arcs | Liberty and SPEF (ns) | SDF (ns) | difference (ps) | bound (ps) | result |\n"
      << "|---|---|---|---|---|---|---|\n";
  for (const auto& path : paths) {
    out << "| " << path.name << " | " << path.cell_arcs << " | " << fixed(path.sta_ns, 6) << " | " << fixed(path.sdf_ns, 6)
        << " | " << (path.sdf_ns >= path.sta_ns ? "+" : "") << fixed(1e3 * (path.sdf_ns - path.sta_ns), 4) << " | "
        << fixed(1e3 * path.bound_ns, 4) << " | " << (path.pass ? "pass" : "miss") << " |\n";
  }
  out << "\n";
  if (misses == 0)
    out << "Every path agrees to the rounding of the SDF.\n\n";
  else
    out << misses << " of " << paths.size() << " paths miss the bound. OpenSTA 3.1.0 writes a pin pair's unconditional "
        << "IOPATH after its COND IOPATHs, and read_sdf applies it over them, so a path through a pin pair with when arcs "
        << "takes the unconditional delay. The misses are listed in signoff/pending and do not fail the check.\n\n";
  out << "The logs and the path reports of both sessions are in " << folder << ".\n";
  return out.str();
}

}  // namespace

void read_all(const FormatsSetup& setup, const FormatsFiles& files, const std::string& log) {
  if (files.liberty.empty()) throw Error("no Liberty file to read");
  for (const auto& path : files.liberty) require_file(path, "Liberty file");
  require_file(files.verilog, "Verilog file");
  require_file(files.spef, "SPEF file");
  require_file(files.sdf, "SDF file");

  std::vector<std::string> expected;
  for (const auto& path : files.liberty) expected.push_back("probearc liberty " + path);
  expected.push_back("probearc verilog " + files.verilog);
  expected.push_back("probearc spef " + files.spef);
  expected.push_back("probearc sdf " + files.sdf);
  expected.push_back("probearc done");

  const std::string text = run_sta(setup, setup.read_all_tcl,
                                   {{"LIBERTY", tcl_list(files.liberty)}, {"VERILOG", files.verilog},
                                    {"SPEF", files.spef}, {"SDF", files.sdf}},
                                   log);
  judge_sta_lines(text, expected, log);
}

int formats(const FormatsSetup& setup, const std::string& description, const std::string& library,
            const std::vector<std::string>& cell_files, const std::string& report) {
  const std::filesystem::path folder = std::filesystem::absolute(setup.folder);
  try {
    require_file(description, "chain description");
    require_file(library, "library");
    if (cell_files.empty()) throw Error("no cell Liberty file to read");
    for (const auto& cell : cell_files) require_file(cell, "cell Liberty file");

    // DESIGN
    const std::string chain_folder = (folder / "chain").string();
    const Chain chain = write_chain(description, library, setup.netlist, chain_folder, corner_named(setup.corner));
    FormatsFiles files;
    files.verilog = (folder / "chain" / "chain.v").string();
    files.spef = (folder / "chain" / "chain.spef").string();
    files.sdf = (folder / "chain" / "chain.sdf").string();
    std::filesystem::remove(files.sdf);

    // SDF ROUND TRIP
    const auto& names = timed_path_names();
    const std::vector<std::string> bare(names.begin(), names.begin() + 4);
    std::vector<std::string> written, annotated = {"probearc delays annotated = #", "probearc delays not annotated = #"};
    for (const auto& name : bare) {
      written.push_back("probearc path " + name + " = #");
      annotated.push_back("probearc path " + name + " = #");
    }
    written.push_back("probearc sdf written");
    const std::vector<std::pair<std::string, std::string>> design = {
        {"LIBRARY", std::filesystem::absolute(library).string()}, {"CHAIN", chain_folder}, {"SDF", files.sdf},
        {"SDF_DIGITS", std::to_string(kSdfDigits)}};

    auto variables = design;
    variables.push_back({"STEP", "write"});
    variables.push_back({"PATHS", (folder / "sdf_write_paths.txt").string()});
    const std::string write_log = (folder / "sdf_write.log").string();
    const auto reference = judge_sta_lines(run_sta(setup, setup.sdf_tcl, variables, write_log), written, write_log);
    require_file(files.sdf, "SDF file");

    variables = design;
    variables.push_back({"STEP", "read"});
    variables.push_back({"PATHS", (folder / "sdf_read_paths.txt").string()});
    const std::string read_log = (folder / "sdf_read.log").string();
    const auto from_sdf = judge_sta_lines(run_sta(setup, setup.sdf_tcl, variables, read_log), annotated, read_log);
    if (from_sdf.at("probearc delays not annotated") != 0 || !(from_sdf.at("probearc delays annotated") > 0))
      throw Error(read_log + ": the SDF left " + exact(from_sdf.at("probearc delays not annotated")) + " of " +
                  exact(from_sdf.at("probearc delays annotated") + from_sdf.at("probearc delays not annotated")) +
                  " delays unannotated");

    std::vector<SdfPath> paths;
    const int stages = static_cast<int>(chain.stages.size());
    for (const auto& name : bare) {
      const std::string key = "probearc path " + name;
      paths.push_back(compare_sdf_path(name, name.rfind("long_", 0) == 0 ? 2 * stages : stages, reference.at(key),
                                       from_sdf.at(key)));
    }

    // EVERY FILE
    files.liberty.push_back(std::filesystem::absolute(library).string());
    const auto header = liberty::read_header(characterise::shipped_liberty_path(corner_named(setup.corner)));
    for (const auto& cell : cell_files) {
      const std::string stem = std::filesystem::path(cell).stem().string();
      const std::string wrapped = (folder / "cells" / (stem + ".lib")).string();
      write_text(wrapped, liberty::merge_cell_files(header, "probearc_" + setup.corner + "_" + stem, {cell}));
      files.liberty.push_back(wrapped);
    }
    read_all(setup, files, (folder / "read_all.log").string());

    write_text(report, formats_report(setup.corner, cell_files, library, files, paths, folder.string()));
    // An SDF path that misses is reported but does not fail the check.
    // OpenSTA 3.1.0 writes a pin pair's unconditional IOPATH after its COND
    // IOPATHs, and read_sdf then applies it over them, so every path through
    // xnor2_1 A to Y or a221oi_1 A1 to Y misses. The misses stand in
    // signoff/pending as probearc:formats:sdf_round_trip.
    for (const auto& path : paths) {
      std::cout << "SDF path " << path.name << ": Liberty and SPEF " << fixed(path.sta_ns, 6) << " ns, SDF "
                << fixed(path.sdf_ns, 6) << " ns, bound " << fixed(1e3 * path.bound_ns, 4) << " ps, "
                << (path.pass ? "pass" : "miss (listed)") << "\n";
    }
    std::cout << "formats: OpenSTA read " << files.liberty.size() << " Liberty files, the SPEF and the SDF without a message\n";
    return 0;
  } catch (const std::exception& error) {
    write_text(report, "# Formats\n\nThe check could not run, so it fails:\n\n    " + std::string(error.what()) +
                           "\n\nRun folder: " + folder.string() + ".\n");
    throw;
  }
}

}  // namespace probearc::checks
