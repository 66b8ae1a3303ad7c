#include "checks/offset.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <optional>
#include <regex>
#include <sstream>
#include <tuple>

#include <sys/wait.h>

#include "checks/checks.hpp"
#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"
#include "liberty/liberty.hpp"
#include "logic/expression.hpp"
#include "netlist/netlist.hpp"

namespace probearc::checks {

namespace {

constexpr int kStaTimeout = 600;             // s
constexpr double kSlewTolerance = 0.5e-6;    // ns, half the last digit of -digits 6
constexpr double kMarkerTolerance = 1e-9;    // ns or pF, between a marker line and the stimulus
const std::string kInstance = "dut";

bool contains(const std::string& text, const std::string& needle) { return text.find(needle) != std::string::npos; }

bool all_numbers(const std::vector<std::string>& words) {
  return !words.empty() && std::all_of(words.begin(), words.end(), [](const std::string& word) { return to_number(word).has_value(); });
}

std::string short_number(double value) {
  std::ostringstream text;
  text << std::setprecision(9) << value;
  return text.str();
}

std::string describe(const std::map<std::string, bool>& side) {
  std::string text;
  for (const auto& [pin, level] : side) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return text.empty() ? "no side input" : text;
}

std::string joined(const std::vector<std::string>& words, const std::string& separator) {
  std::string text;
  for (const auto& word : words) text += (text.empty() ? "" : separator) + word;
  return text;
}

// ARC SPECIFICATION
// One arc edge under one side state, which both tools time at every load.
struct EdgeSpec {
  std::string related, output, timing_type;
  std::map<std::string, bool> side;
  bool input_rises = false;
  bool output_rises = false;
  const liberty::TimingArc* timing = nullptr;
  const liberty::Pin* pin = nullptr;         // the output
};

const char* sta_arc_type(const std::string& timing_type) {
  if (timing_type == "combinational") return "combinational";
  if (timing_type == "three_state_enable") return "tristate enable";
  throw Error("no OpenSTA arc type for " + timing_type);
}

bool output_edge_rises(const std::string& edge) { return edge == "^" || edge == "Z1"; }
bool output_edge_falls(const std::string& edge) { return edge == "v" || edge == "Z0"; }

// Every side state in which the related pin toggles the enabled output, or
// moves it from high impedance to driven, with the edges that do so.
std::vector<EdgeSpec> edge_specs(const liberty::Cell& cell, const liberty::Pin& output, const liberty::TimingArc& timing) {
  std::vector<std::string> side_pins;
  for (const auto& pin : cell.pins)
    if (pin.direction == "input" && pin.name != timing.related_pin) side_pins.push_back(pin.name);
  if (side_pins.size() > 16) throw Error(cell.name + " has too many inputs for the offset report");

  const auto function = logic::Expression::parse(output.function);
  const auto three_state = logic::Expression::parse(output.three_state);
  std::vector<EdgeSpec> specs;
  for (unsigned long row = 0; row < (1ul << side_pins.size()); ++row) {
    std::map<std::string, bool> side;
    for (std::size_t k = 0; k < side_pins.size(); ++k) side[side_pins[k]] = (row >> k) & 1;
    auto values = side;
    bool level[2], high_impedance[2];
    for (bool related : {false, true}) {
      values[timing.related_pin] = related;
      level[related] = function.evaluate(values);
      high_impedance[related] = three_state.evaluate(values);
    }

    EdgeSpec spec{timing.related_pin, output.name, timing.timing_type, side, false, false, &timing, &output};
    if (timing.timing_type == "combinational") {
      if (high_impedance[0] || high_impedance[1] || level[0] == level[1]) continue;
      for (bool input_rises : {true, false}) {
        spec.input_rises = input_rises;
        spec.output_rises = level[input_rises];
        specs.push_back(spec);
      }
    } else if (high_impedance[0] != high_impedance[1]) {
      const bool enabled_at = !high_impedance[1];
      spec.input_rises = enabled_at;
      spec.output_rises = level[enabled_at];
      specs.push_back(spec);
    }
  }
  if (specs.empty())
    throw Error(cell.name + ": no side state lets " + timing.related_pin + " drive " + output.name + " through its " +
                timing.timing_type + " arc");
  return specs;
}

double table_value(const std::optional<liberty::Table>& table, const std::string& where, double slew, double load) {
  if (!table) throw Error(where + " has no table");
  return liberty::interpolate(*table, slew, load);
}

// OPENSTA DESIGN
struct StaArc {
  std::string related, output;
};

std::string design_verilog(const liberty::Cell& cell) {
  std::vector<std::string> ports;
  std::ostringstream declarations, connections;
  for (const auto& pin : cell.pins) {
    if (pin.direction != "input" && pin.direction != "output")
      throw Error(cell.name + ": pin " + pin.name + " is neither input nor output");
    ports.push_back(pin.name);
    declarations << "  " << pin.direction << " " << pin.name << ";\n";
    connections << (connections.tellp() > 0 ? ", " : "") << "." << pin.name << "(" << pin.name << ")";
  }
  std::ostringstream out;
  out << "module offset_" << cell.name << " (" << joined(ports, ", ") << ");\n"
      << declarations.str() << "  " << cell.name << " " << kInstance << " (" << connections.str() << ");\n"
      << "endmodule\n";
  return out.str();
}

std::string stimulus_tcl(const liberty::Cell& cell, const std::vector<StaArc>& arcs) {
  const auto& stimulus = offset_stimulus();
  std::vector<std::string> outputs, slews, loads, pairs;
  for (const auto& arc : arcs) {
    if (std::find(outputs.begin(), outputs.end(), arc.output) == outputs.end()) outputs.push_back(arc.output);
    pairs.push_back("{" + arc.related + " " + arc.output + "}");
  }
  for (double slew : stimulus.slews) slews.push_back(short_number(slew * 1e9));
  for (double load : stimulus.loads) loads.push_back(short_number(load * 1e12));
  std::ostringstream out;
  out << "set top offset_" << cell.name << "\n"
      << "set instance " << kInstance << "\n"
      << "set outputs {" << joined(outputs, " ") << "}\n"
      << "set arcs {" << joined(pairs, " ") << "}\n"
      << "set slews {" << joined(slews, " ") << "}\n"
      << "set loads {" << joined(loads, " ") << "}\n";
  return out.str();
}

std::string log_tail(const std::string& path) {
  std::ifstream in(path);
  std::vector<std::string> lines;
  std::string line;
  while (std::getline(in, line)) lines.push_back(line);
  std::string text;
  for (std::size_t k = lines.size() > 12 ? lines.size() - 12 : 0; k < lines.size(); ++k) text += "\n    " + lines[k];
  return text;
}

std::string run_sta(const OffsetSetup& setup, const std::string& library, const std::filesystem::path& folder) {
  const std::string log = (folder / "sta.log").string();
  const std::string command = "LIBRARY=" + shell_quoted(library) + " DESIGN=" + shell_quoted(folder.string()) + " timeout " +
                              std::to_string(kStaTimeout) + " " + shell_quoted(setup.sta) + " -no_init -no_splash -exit " +
                              shell_quoted(std::filesystem::absolute(setup.tcl).string()) + " > " + shell_quoted(log) + " 2>&1";
  const int status = std::system(command.c_str());
  if (status == -1) throw Error("OpenSTA could not be started: " + command);
  if (!WIFEXITED(status)) throw Error("OpenSTA was stopped by a signal, log " + log + log_tail(log));
  const int code = WEXITSTATUS(status);
  if (code == 124) throw Error("OpenSTA timed out after " + std::to_string(kStaTimeout) + " s, log " + log);
  if (code == 127) throw Error("OpenSTA (" + setup.sta + ") was not found: " + command);
  if (code != 0) throw Error("OpenSTA exited with " + std::to_string(code) + ", log " + log + log_tail(log));
  return log;
}

const DcalcEdge& find_edge(const std::vector<DcalcEdge>& edges, const EdgeSpec& spec, double slew_ns, double load_pf,
                           const std::string& log) {
  const DcalcEdge* found = nullptr;
  const std::string wanted = std::string(sta_arc_type(spec.timing_type)) + " arc " + spec.related +
                             (spec.input_rises ? " ^" : " v") + " -> " + spec.output +
                             (spec.output_rises ? " rising" : " falling") + " at " + short_number(slew_ns) + " ns and " +
                             short_number(load_pf) + " pF";
  for (const auto& edge : edges) {
    if (edge.arc_type != sta_arc_type(spec.timing_type) || edge.from != spec.related || edge.to != spec.output) continue;
    if (edge.from_edge != (spec.input_rises ? "^" : "v")) continue;
    if (spec.output_rises ? !output_edge_rises(edge.to_edge) : !output_edge_falls(edge.to_edge)) continue;
    if (std::fabs(edge.set_slew - slew_ns) > kMarkerTolerance || std::fabs(edge.load - load_pf) > kMarkerTolerance)
      continue;
    if (found) throw Error(log + ": " + wanted + " is reported twice (lines " + std::to_string(found->line) + " and " +
                           std::to_string(edge.line) + ")");
    found = &edge;
  }
  if (!found) throw Error(log + ": no " + wanted);
  return *found;
}

std::string edge_name(const std::string& related, const std::string& output, const std::string& timing_type,
                      bool output_rises, const std::map<std::string, bool>& side) {
  return related + " to " + output + " " + timing_type + ", " + output + (output_rises ? " rising" : " falling") + " (" +
         describe(side) + ")";
}

std::string heading(const OffsetTable& table) {
  return table.cell + " " + table.related + " to " + table.output + ", " + table.timing_type + ", " + table.output +
         (table.output_rises ? " rising" : " falling") + " (" + describe(table.side) + ")";
}

std::string signed_fixed(double value, int digits) { return (value >= 0 ? "+" : "") + fixed(value, digits); }

std::string at_point(double slew, double load) {
  return short_number(slew * 1e9) + " ns, " + short_number(load * 1e15) + " fF";
}

std::string place(const OffsetTable& table, const OffsetRow& row) {
  return edge_name(table.related, table.output, table.timing_type, table.output_rises, table.side) + ", " +
         at_point(row.slew, row.load);
}

std::string verdict_word(const OffsetVerdict& verdict) { return verdict.passed ? "pass" : "miss"; }

}  // namespace

// The slow slew is the last index_1 value of our delay template.
const OffsetStimulus& offset_stimulus() {
  static const OffsetStimulus stimulus{{0.0966e-9, 2.5074e-9}, {1e-15, 10e-15, 50e-15}};
  return stimulus;
}

// REPORT_DCALC OUTPUT
std::vector<DcalcEdge> parse_dcalc(const std::string& text, const std::string& source) {
  static const std::regex arc_line(R"(^(\S+) (\^|v) -> (\S+) (\^|v|Z0|Z1|0Z|1Z)$)");
  static const std::regex axis_line(R"(^(?:-+|\|)\s+(input_net_transition|total_output_net_capacitance) = (\S+)$)");
  static const std::regex value_line(R"(^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = (\S+)$)");
  static const std::regex heading_line(R"(^(Library|Cell|Arc sense|Arc type): (.+)$)");
  static const std::regex conditions_line(R"(^P = \S+ V = \S+ T = \S+$)");
  static const std::regex separator_line(R"(^(v\s+-+|\.+)$)");

  std::vector<DcalcEdge> edges;
  std::optional<DcalcEdge> open;
  std::optional<double> set_slew, load;
  std::string arc_type;
  bool done = false, delay_read = false, slew_read = false, capacitance_read = false;

  auto close = [&](int number) {
    if (!open) return;
    std::string what = "arc on line " + std::to_string(open->line);
    if (!delay_read) throw Error(source, number, what + " has no Delay line");
    if (!slew_read) throw Error(source, number, what + " has no input_net_transition");
    if (!capacitance_read) throw Error(source, number, what + " has no total_output_net_capacitance");
    edges.push_back(*open);
    open.reset();
  };

  const auto lines = split_lines(text);
  for (std::size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    const std::string& line = lines[index];
    const auto words = split_words(line);
    if (words.empty()) continue;
    // OpenSTA writes "Error: ..." and "Warning 1142: ...".
    if (contains(line, "Error") || contains(line, "Warning")) throw Error(source, number, "OpenSTA reported: " + line);
    if (done) throw Error(source, number, "output after `probearc done`: " + line);
    std::smatch match;

    if (words[0] == "probearc") {
      close(number);
      if (words.size() == 2 && words[1] == "done") {
        done = true;
        continue;
      }
      const bool shaped = words.size() == 7 && words[1] == "slew" && words[2] == "=" && words[4] == "load" &&
                          words[5] == "=";
      auto slew = shaped ? to_number(words[3]) : std::nullopt;
      auto value = shaped ? to_number(words[6]) : std::nullopt;
      if (!slew || !value || !(*slew > 0) || !(*value > 0)) throw Error(source, number, "garbled marker line: " + line);
      set_slew = *slew;
      load = *value;
      arc_type.clear();
      continue;
    }

    if (std::regex_match(line, match, heading_line)) {
      close(number);
      if (match[1] == "Arc type") arc_type = match[2];
      continue;
    }

    if (std::regex_match(line, match, arc_line)) {
      close(number);
      if (!load) throw Error(source, number, "arc before any `probearc slew` line: " + line);
      if (arc_type.empty()) throw Error(source, number, "arc without an Arc type line: " + line);
      open = DcalcEdge{*set_slew, *load, arc_type, match[1], match[3], match[2], match[4], 0, 0, 0, number};
      delay_read = slew_read = capacitance_read = false;
      continue;
    }

    // Lines of an open arc
    if (!open) throw Error(source, number, "unparsed line outside any arc: " + line);
    if (std::regex_match(line, conditions_line) || std::regex_match(line, separator_line)) continue;
    if (std::regex_match(line, match, axis_line)) {
      auto value = to_number(match[2]);
      if (!value) throw Error(source, number, "garbled table axis: " + line);
      // The delay table comes first, and the slew table repeats its axes.
      if (delay_read) continue;
      if (match[1] == "input_net_transition") {
        open->slew = *value;
        slew_read = true;
      } else {
        open->total_capacitance = *value;
        capacitance_read = true;
      }
      continue;
    }
    if (std::regex_match(line, match, value_line)) {
      auto value = to_number(match[2]);
      if (!value) throw Error(source, number, "garbled value: " + line);
      if (match[1] == "Delay") {
        if (delay_read) throw Error(source, number, "second Delay line in the arc on line " + std::to_string(open->line));
        open->delay = *value;
        delay_read = true;
      }
      continue;
    }
    // Table index and rows: "|  0.005  0.05" and "0.0966 | 0.1  0.2"
    if (words[0] == "|" && all_numbers({words.begin() + 1, words.end()})) continue;
    if (words.size() >= 3 && words[1] == "|" && to_number(words[0]) && all_numbers({words.begin() + 2, words.end()}))
      continue;
    throw Error(source, number, "unparsed line: " + line);
  }
  if (!done) throw Error(source + ": output stops before `probearc done`");
  if (edges.empty()) throw Error(source + ": no arc was reported");
  return edges;
}

void check_dcalc_slews(const std::vector<DcalcEdge>& edges, const std::string& source) {
  for (const auto& edge : edges)
    if (!(std::fabs(edge.slew - edge.set_slew) < kSlewTolerance))
      throw Error(source, edge.line,
                  "OpenSTA used an input slew of " + short_number(edge.slew) + " ns, not " +
                      short_number(edge.set_slew) + " ns");
}

// OFFSET ARITHMETIC
OffsetRow offset_row(double slew, double load, double total_capacitance, double sta_delay, double spice_delay) {
  for (double value : {slew, load, total_capacitance, sta_delay, spice_delay})
    if (!std::isfinite(value)) throw Error("offset: a value is not a number");
  if (!(slew > 0)) throw Error("offset: the input slew must be positive");
  if (!(load > 0)) throw Error("offset: the external load must be positive");
  // OpenSTA prints 1e-6 pF, so a total within 1e-18 F of the load is a pin of no capacitance.
  if (total_capacitance < load - 1e-18) throw Error("offset: OpenSTA's total net load is below the external load");
  OffsetRow row;
  row.slew = slew;
  row.load = load;
  row.pin_capacitance = std::max(total_capacitance - load, 0.0);
  row.sta_delay = sta_delay;
  row.spice_delay = spice_delay;
  row.offset = sta_delay - spice_delay;
  row.verdict = judge_offset(sta_delay, spice_delay);
  return row;
}

OffsetVerdict judge_offset(double sta_delay, double spice_delay) {
  if (!std::isfinite(sta_delay) || !std::isfinite(spice_delay)) throw Error("offset: a delay is not a number");
  OffsetVerdict verdict;
  verdict.bound = std::max(kBoundRelative * std::fabs(spice_delay), kBoundAbsolute);
  verdict.share = bound_ratio(sta_delay, spice_delay, kBoundRelative, kBoundAbsolute);
  verdict.passed = verdict.share <= 1;
  return verdict;
}

void check_added_capacitance(double load, double total_capacitance, double held, bool output_rises,
                             const std::string& where) {
  for (double value : {load, total_capacitance, held})
    if (!std::isfinite(value)) throw Error(where + ": a load or pin capacitance is not a number");
  const double added = total_capacitance - load;
  if (std::fabs(added - held) <= kPinTolerance) return;
  throw Error(where + ": OpenSTA added " + short_number(added * 1e15) + " fF to the external load, but our Liberty's " +
              (output_rises ? "rise_capacitance" : "fall_capacitance") + " of the output is " +
              short_number(held * 1e15) + " fF, so OpenSTA would time a load other than the one that the tables hold");
}

std::vector<OffsetSummary> summarise_offsets(const std::vector<OffsetTable>& tables,
                                             const std::vector<std::string>& cells) {
  std::vector<OffsetSummary> summaries;
  for (const auto& cell : cells) {
    OffsetSummary summary{cell, {}, {}, 0, 0};
    auto row_at = [&](const OffsetPlace& at) -> const OffsetRow& { return tables[at.table].rows[at.row]; };
    for (std::size_t t = 0; t < tables.size(); ++t) {
      if (tables[t].cell != cell) continue;
      for (std::size_t r = 0; r < tables[t].rows.size(); ++r) {
        const OffsetRow& row = tables[t].rows[r];
        const bool first = summary.rows == 0;
        if (first || row.verdict.share > row_at(summary.worst).verdict.share) summary.worst = OffsetPlace{t, r};
        if (first || std::fabs(row.offset) > std::fabs(row_at(summary.largest).offset)) summary.largest = OffsetPlace{t, r};
        ++summary.rows;
        if (!row.verdict.passed) ++summary.misses;
      }
    }
    if (summary.rows == 0) throw Error("offset: no row for " + cell);
    summaries.push_back(summary);
  }
  return summaries;
}

std::vector<std::string> offset_misses(const std::vector<OffsetTable>& tables) {
  std::vector<std::string> misses;
  for (const auto& table : tables)
    for (const auto& row : table.rows) {
      if (row.verdict.passed) continue;
      misses.push_back(table.cell + " " + place(table, row) + ": OpenSTA " + fixed(row.sta_delay * 1e12, 3) +
                       " ps, ngspice " + fixed(row.spice_delay * 1e12, 3) + " ps, offset " +
                       signed_fixed(row.offset * 1e12, 3) + " ps against a bound of " +
                       fixed(row.verdict.bound * 1e12, 3) + " ps (" + fixed(row.verdict.share, 3) + " of it)");
    }
  return misses;
}

// MEASUREMENT
std::vector<OffsetTable> measure_offsets(ReplayBench& bench, const std::string& our_library,
                                         const std::vector<std::string>& cells, const OffsetSetup& setup) {
  if (cells.empty()) throw Error("offset: no cell given");
  const auto library = liberty::read_library(our_library);
  const double time_unit = library.header.time_unit_seconds;
  const double cap_unit = library.header.capacitance_unit_farads;
  const auto& stimulus = offset_stimulus();
  std::vector<OffsetTable> tables;

  for (const auto& cell_name : cells) {
    const auto& cell = liberty::find_cell(library, cell_name);
    const auto ports = netlist::read_cell(bench.netlist(), cell_name).ports;

    // ARCS OF EVERY THREE-STATE OUTPUT
    std::vector<EdgeSpec> specs;
    std::vector<StaArc> sta_arcs;
    for (const auto& pin : cell.pins) {
      if (pin.direction != "output" || pin.three_state.empty()) continue;
      for (const std::string type : {"combinational", "three_state_enable"}) {
        std::vector<const liberty::TimingArc*> found;
        for (const auto& timing : pin.timing)
          if (timing.timing_type == type) found.push_back(&timing);
        if (found.empty()) throw Error(cell_name + ": output " + pin.name + " has no " + type + " arc in " + our_library);
        for (const auto* timing : found) {
          if (!timing->when.empty())
            throw Error(cell_name + ": the " + type + " arc " + timing->related_pin + " to " + pin.name + " has when '" +
                        timing->when + "', which one report_dcalc line cannot tell apart");
          auto more = edge_specs(cell, pin, *timing);
          specs.insert(specs.end(), more.begin(), more.end());
          StaArc arc{timing->related_pin, pin.name};
          auto same = [&](const StaArc& other) { return other.related == arc.related && other.output == arc.output; };
          if (std::none_of(sta_arcs.begin(), sta_arcs.end(), same)) sta_arcs.push_back(arc);
        }
      }
    }
    if (specs.empty()) throw Error(cell_name + " has no three-state output in " + our_library);

    // OPENSTA
    const auto folder = std::filesystem::absolute(std::filesystem::path(setup.run_folder) / cell_name);
    std::filesystem::remove_all(folder);
    write_text(folder / "design.v", design_verilog(cell));
    write_text(folder / "stimulus.tcl", stimulus_tcl(cell, sta_arcs));
    const std::string log = run_sta(setup, std::filesystem::absolute(our_library).string(), folder);
    const auto dcalc = parse_dcalc(read_text(log), log);
    check_dcalc_slews(dcalc, log);
    const std::size_t points = stimulus.slews.size() * stimulus.loads.size();
    std::vector<std::vector<const DcalcEdge*>> sta_edges(specs.size());
    std::vector<double> held(specs.size());                  // library units
    for (std::size_t s = 0; s < specs.size(); ++s) {
      const EdgeSpec& spec = specs[s];
      const std::string name = cell_name + " " + edge_name(spec.related, spec.output, spec.timing_type,
                                                           spec.output_rises, spec.side);
      held[s] = liberty::held_capacitance(*spec.pin, spec.output_rises, our_library + ": " + name);
      for (double slew : stimulus.slews)
        for (double load : stimulus.loads) {
          const DcalcEdge& edge = find_edge(dcalc, spec, slew * 1e9, load * 1e12, log);
          check_added_capacitance(load, edge.total_capacitance * 1e-12, held[s] * cap_unit, spec.output_rises,
                                  log + ":" + std::to_string(edge.line) + ": " + name + ", " + at_point(slew, load));
          sta_edges[s].push_back(&edge);
        }
    }

    // NGSPICE
    // One bench run per arc, every spec at every slew and load. The capacitor is
    // the external load, and the tables that plan each edge are read at the
    // total load, as OpenSTA reads them.
    std::map<std::tuple<std::string, std::string, std::string>, std::vector<std::size_t>> groups;
    for (std::size_t s = 0; s < specs.size(); ++s)
      groups[{specs[s].related, specs[s].output, specs[s].timing_type}].push_back(s);
    std::vector<std::vector<double>> spice_delay(specs.size(), std::vector<double>(points));
    for (const auto& [key, members] : groups) {
      std::vector<ReplayEdge> edges;
      for (std::size_t s : members) {
        const EdgeSpec& spec = specs[s];
        const std::string where = cell_name + " " + spec.related + " to " + spec.output + " " + spec.timing_type;
        for (double slew : stimulus.slews)
          for (double load : stimulus.loads) {
            ReplayEdge edge;
            edge.side = spec.side;
            edge.slew = slew;
            edge.load = load;
            edge.input_rises = spec.input_rises;
            edge.output_rises = spec.output_rises;
            edge.timing_type = spec.timing_type;
            const double table_slew = slew / time_unit, table_load = load / cap_unit + held[s];
            const auto& timing = *spec.timing;
            edge.expected_delay =
                table_value(spec.output_rises ? timing.cell_rise : timing.cell_fall, where, table_slew, table_load) *
                time_unit;
            edge.expected_transition = table_value(spec.output_rises ? timing.rise_transition : timing.fall_transition,
                                                   where, table_slew, table_load) *
                                       time_unit;
            edges.push_back(edge);
          }
      }
      std::vector<std::string> errors;
      auto results = bench.run(cell_name, ports, std::get<0>(key), std::get<1>(key), edges, &errors);
      for (std::size_t m = 0; m < members.size(); ++m)
        for (std::size_t p = 0; p < points; ++p) {
          const std::size_t e = m * points + p;
          const EdgeSpec& spec = specs[members[m]];
          if (!results.at(e))
            throw Error("ngspice could not measure " + cell_name + " " + spec.related + " to " + spec.output + " " +
                        spec.timing_type + (spec.output_rises ? " rising" : " falling") + " (" + describe(spec.side) +
                        ") at " + short_number(edges.at(e).slew * 1e9) + " ns and " +
                        fixed(edges.at(e).load * 1e15, 1) + " fF: " + errors.at(e));
          spice_delay[members[m]][p] = results[e]->delay;
        }
    }

    // TABLES
    for (std::size_t s = 0; s < specs.size(); ++s) {
      const EdgeSpec& spec = specs[s];
      OffsetTable table{cell_name, spec.output, spec.related, spec.timing_type, spec.output_rises, spec.side, {}, log};
      for (std::size_t p = 0; p < points; ++p) {
        const DcalcEdge& sta = *sta_edges[s][p];
        const double slew = stimulus.slews[p / stimulus.loads.size()], load = stimulus.loads[p % stimulus.loads.size()];
        table.rows.push_back(offset_row(slew, load, sta.total_capacitance * 1e-12, sta.delay * 1e-9, spice_delay[s][p]));
      }
      tables.push_back(table);
    }
  }
  return tables;
}

// REPORT
std::string offset_report(const std::vector<OffsetTable>& tables, const std::string& our_library,
                          const std::vector<std::string>& cells, long transients) {
  const auto& stimulus = offset_stimulus();
  auto listed = [](const std::vector<double>& values, double scale) {
    std::string text;
    for (std::size_t k = 0; k < values.size(); ++k)
      text += (k == 0 ? "" : k + 1 == values.size() ? " and " : ", ") + short_number(values[k] * scale);
    return text;
  };
  const auto summaries = summarise_offsets(tables, cells);
  const auto misses = offset_misses(tables);

  std::ostringstream out;
  out << "# OpenSTA load offset of three-state outputs\n\n"
      << "Generated by `probearc offset` on " << our_library << " for " << joined(cells, ", ") << ".\n\n"
      << "The tables of a three-state output are indexed by the total load on its net, which includes the output's "
      << "own capacitance of the table's edge (rise_capacitance for a rising output, fall_capacitance for a falling "
      << "one), as OpenSTA and the kit take it. OpenSTA adds that capacitance to the external load before it looks a "
      << "table up, and the transistor netlist holds it in ngspice. Both tools are therefore given the same external "
      << "load, and their delays must agree.\n\n"
      << "Each arc edge was timed by both tools at input slews of " << listed(stimulus.slews, 1e9)
      << " ns, each with external loads of " << listed(stimulus.loads, 1e15) << " fF:\n\n"
      << "- OpenSTA ran report_dcalc on a one-cell design with our Liberty, set_load of the external load on the "
      << "output port and set_input_transition of the slew.\n"
      << "- ngspice ran the replay bench at the same slew and external load, each edge in its own transient from "
      << "the DC operating point of its starting input vector.\n\n"
      << "Before ngspice ran, OpenSTA's total_output_net_capacitance less the external load was checked against "
      << "the capacitance that our Liberty writes for the edge, to within " << short_number(kPinTolerance * 1e15)
      << " fF, because OpenSTA prints capacitance to 0.001 fF. A larger difference fails the run, since OpenSTA "
      << "would then time a load other than the one that the tables hold.\n\n"
      << "The offset is OpenSTA less ngspice. It is held to the specification's unseen-point bound, "
      << short_number(kBoundRelative * 100) << "% of the magnitude of the ngspice delay or "
      << short_number(kBoundAbsolute * 1e12) << " ps, whichever is larger. The same rule applies to a negative "
      << "ngspice delay, which an enable edge can have at the slow slew. The share of bound is the offset's magnitude "
      << "over the bound, and a row above 1 is a miss, which makes the command exit 1. The slow slew is included "
      << "because an enable delay there can be small or negative while it still rises steeply with load, so an "
      << "error in the load shows most there.\n";

  // SUMMARY
  out << "\n## Verdict\n\n"
      << "The worst share of bound and the largest offset of each cell are taken over every arc edge, slew and load.\n\n"
      << "| cell | verdict | rows | misses | worst share of bound | at | largest offset (ps) | at |\n"
      << "|---|---|---|---|---|---|---|---|\n";
  for (const auto& summary : summaries) {
    const OffsetTable& worst_table = tables[summary.worst.table];
    const OffsetRow& worst_row = worst_table.rows[summary.worst.row];
    const OffsetTable& largest_table = tables[summary.largest.table];
    const OffsetRow& largest_row = largest_table.rows[summary.largest.row];
    out << "| " << summary.cell << " | " << (summary.misses == 0 ? "pass" : "miss") << " | " << summary.rows << " | "
        << summary.misses << " | " << fixed(worst_row.verdict.share, 3) << " | " << place(worst_table, worst_row)
        << " | " << signed_fixed(largest_row.offset * 1e12, 3) << " | " << place(largest_table, largest_row) << " |\n";
  }

  out << "\n## Misses\n\n";
  if (misses.empty()) out << "Every row is within its bound.\n";
  for (const auto& miss : misses) out << "- " << miss << "\n";

  // ARC EDGES
  for (const auto& table : tables) {
    out << "\n## " << heading(table) << "\n\n"
        << "| input slew (ns) | external load (fF) | " << table.output << " capacitance added by OpenSTA (fF) | "
        << "OpenSTA delay (ps) | ngspice delay (ps) | offset (ps) | bound (ps) | share of bound | verdict |\n"
        << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto& row : table.rows) {
      out << "| " << short_number(row.slew * 1e9) << " | " << fixed(row.load * 1e15, 3) << " | "
          << fixed(row.pin_capacitance * 1e15, 3) << " | " << fixed(row.sta_delay * 1e12, 3) << " | "
          << fixed(row.spice_delay * 1e12, 3) << " | " << signed_fixed(row.offset * 1e12, 3) << " | "
          << fixed(row.verdict.bound * 1e12, 3) << " | " << fixed(row.verdict.share, 3) << " | "
          << verdict_word(row.verdict) << " |\n";
    }
  }

  std::vector<std::string> logs;
  for (const auto& table : tables)
    if (std::find(logs.begin(), logs.end(), table.sta_log) == logs.end()) logs.push_back(table.sta_log);
  out << "\n## Runs\n\n"
      << "The capacitance added by OpenSTA is its total_output_net_capacitance less the external load. Its output was "
      << "read from:\n\n";
  for (const auto& log : logs) out << "- " << log << "\n";
  out << "\nThe tristate disable arcs in that output were parsed but not compared, because `probearc replay` "
      << "replays the disable tables in a bench of their own. ngspice ran " << transients
      << " transients for this report, and any other edge was read from the result cache.\n";
  return out.str();
}

int tristate_offset(ReplayBench& bench, const std::string& our_library, const std::vector<std::string>& cells,
                    const std::string& report, const OffsetSetup& setup) {
  try {
    const long before = bench.transients();
    const auto tables = measure_offsets(bench, our_library, cells, setup);
    write_text(report, offset_report(tables, our_library, cells, bench.transients() - before));
    for (const auto& table : tables)
      for (const auto& row : table.rows)
        std::cout << "offset " << heading(table) << " at " << short_number(row.slew * 1e9) << " ns and "
                  << fixed(row.load * 1e15, 1) << " fF: OpenSTA " << fixed(row.sta_delay * 1e12, 2) << " ps, ngspice "
                  << fixed(row.spice_delay * 1e12, 2) << " ps, " << signed_fixed(row.offset * 1e12, 2) << " ps, "
                  << fixed(row.verdict.share, 3) << " of the bound, " << verdict_word(row.verdict) << "\n";
    const auto misses = offset_misses(tables);
    for (const auto& miss : misses) std::cout << "offset miss: " << miss << "\n";
    std::cout << "offset report written to " << report << ", " << misses.size()
              << (misses.size() == 1 ? " row" : " rows") << " past the bound\n";
    return misses.empty() ? 0 : 1;
  } catch (const Error& error) {
    write_text(report, "# OpenSTA load offset of three-state outputs\n\nGenerated by `probearc offset` on " +
                           our_library + " for " + joined(cells, ", ") +
                           ". The run failed, so no row was judged:\n\n    " + error.what() + "\n");
    throw;
  }
}

}  // namespace probearc::checks
