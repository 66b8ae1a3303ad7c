#include "checks/design_path.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <regex>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/liberty.hpp"
#include "spice/spice.hpp"

namespace probearc::checks {

namespace {

constexpr double kRowTolerance = 2e-6;       // ns, two rounded values of -digits 6
constexpr double kZeroTolerance = 0.5e-6;    // ns, half the last digit
constexpr std::size_t kMaxSideInputs = 16;

bool contains(const std::string& text, const std::string& needle) { return text.find(needle) != std::string::npos; }

bool blank(const std::string& line) { return line.find_first_not_of(" \t") == std::string::npos; }

std::string edge_word(bool rises) { return rises ? "rise" : "fall"; }

std::string levels_text(const std::map<std::string, bool>& levels) {
  std::string text;
  for (const auto& [pin, level] : levels) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return text.empty() ? "(no side input)" : text;
}

// OPENSTA REPORT ROWS
struct Row {
  std::vector<double> numbers;               // cap (when printed), slew, delay, time; or delay, time
  bool rises = false;
  std::string name, kind;                    // kind: external, in, out or the cell
  int line = 0;

  double slew() const { return numbers[numbers.size() - 3]; }
  double delay() const { return numbers[numbers.size() - 2]; }
  double time() const { return numbers.back(); }
};

std::optional<Row> parse_row(const std::string& line, int number) {
  const auto words = split_words(line);
  Row row;
  row.line = number;
  std::size_t at = 0;
  while (at < words.size()) {
    const auto value = to_number(words[at]);
    if (!value) break;
    row.numbers.push_back(*value);
    ++at;
  }
  if (at >= words.size() || (words[at] != "^" && words[at] != "v")) return std::nullopt;
  row.rises = words[at] == "^";
  const std::vector<std::string> rest(words.begin() + static_cast<long>(at) + 1, words.end());
  if (rest == std::vector<std::string>{"input", "external", "delay"}) {
    if (row.numbers.size() != 2) return std::nullopt;
    row.kind = "external";
    return row;
  }
  if (rest.size() != 2 || rest[1].size() < 3 || rest[1].front() != '(' || rest[1].back() != ')') return std::nullopt;
  if (row.numbers.size() != 3 && row.numbers.size() != 4) return std::nullopt;
  row.name = rest[0];
  row.kind = rest[1].substr(1, rest[1].size() - 2);
  return row;
}

bool is_sta_problem(const std::string& line) { return contains(line, "Error") || contains(line, "Warning"); }

class ReportParser {
 public:
  ReportParser(const std::string& text, const std::string& source) : lines_(split_lines(text)), source_(source) {}

  PathReport run() {
    if (std::all_of(lines_.begin(), lines_.end(), blank)) throw Error(source_, "the OpenSTA output is empty");
    PathReport report;
    bool marker = false, done = false;
    std::string section;
    std::map<std::string, int> section_line;
    while (at_ < lines_.size()) {
      const std::string& line = lines_[at_];
      const int number = static_cast<int>(at_ + 1);
      if (blank(line)) {
        ++at_;
        continue;
      }
      if (done) fail(number, "OpenSTA printed more after `probearc done`: " + line);
      if (is_sta_problem(line)) fail(number, "OpenSTA reported: " + line);
      const auto words = split_words(line);
      if (words[0] == "probearc") {
        if (words.size() == 7 && words[1] == "slew" && words[2] == "=" && words[4] == "load" && words[5] == "=") {
          if (marker) fail(number, "second stimulus line: " + line);
          const auto slew = to_number(words[3]), load = to_number(words[6]);
          if (!slew || !load || !(*slew > 0) || !(*load >= 0)) fail(number, "garbled stimulus line: " + line);
          report.slew = *slew;
          report.load = *load;
          marker = true;
        } else if (words.size() == 4 && words[1] == "paths" && words[2] == "to" &&
                   (words[3] == "rise" || words[3] == "fall")) {
          if (!marker) fail(number, "paths before the stimulus line");
          const std::string wanted = section.empty() ? "rise" : section == "rise" ? "fall" : "";
          if (words[3] != wanted) fail(number, "section '" + words[3] + "' out of order");
          section = words[3];
          section_line[section] = number;
        } else if (words.size() == 2 && words[1] == "done") {
          if (section != "fall") fail(number, "`probearc done` before the paths to a falling endpoint");
          done = true;
        } else {
          fail(number, "garbled marker line: " + line);
        }
        ++at_;
        continue;
      }
      if (line == "No paths found.") {
        if (section.empty()) fail(number, "'No paths found.' outside a section");
        ++at_;
        continue;
      }
      if (line.rfind("Startpoint: ", 0) == 0) {
        if (section.empty()) fail(number, "a path outside a section");
        TimedPath path = block(report.slew);
        (section == "rise" ? report.rise : report.fall).push_back(path);
        continue;
      }
      fail(number, "unparsed line: " + line);
    }
    if (!done) throw Error(source_ + ": OpenSTA output stops before `probearc done`");
    for (const bool rises : {true, false}) {
      const auto& paths = rises ? report.rise : report.fall;
      if (paths.empty())
        fail(section_line.at(edge_word(rises)), std::string("OpenSTA found no path to a ") + (rises ? "rising" : "falling") + " endpoint");
      for (const auto& path : paths)
        if (path.end_rises != rises) fail(path.line, "a path in the section of " + edge_word(rises) + " ends on the other edge");
    }
    return report;
  }

 private:
  [[noreturn]] void fail(int line, const std::string& message) const { throw Error(source_, line, message); }

  // The next line that is not blank, inside the path that starts on line start
  std::size_t next_line(int start) {
    while (at_ < lines_.size() && blank(lines_[at_])) ++at_;
    if (at_ >= lines_.size()) throw Error(source_ + ": OpenSTA output stops inside the path of line " + std::to_string(start));
    if (is_sta_problem(lines_[at_])) fail(static_cast<int>(at_ + 1), "OpenSTA reported: " + lines_[at_]);
    return at_++;
  }

  std::string expect_match(int start, const std::regex& pattern, const std::string& what) {
    const std::size_t index = next_line(start);
    std::smatch match;
    if (!std::regex_match(lines_[index], match, pattern))
      fail(static_cast<int>(index + 1), "expected " + what + ", OpenSTA printed: " + lines_[index]);
    return match.size() > 1 ? match[1].str() : "";
  }

  TimedPath block(double set_slew) {
    static const std::regex start_line(R"(Startpoint: (\S+) \(input port\))");
    static const std::regex end_line(R"(Endpoint: (\S+) \(output port\))");
    static const std::regex group_line(R"(Path Group: unconstrained)");
    static const std::regex type_line(R"(Path Type: max)");
    static const std::regex header_line(R"(\s*Cap\s+Slew\s+Delay\s+Time\s+Description\s*)");
    static const std::regex dash_line(R"(-+)");
    static const std::regex closing_line(R"(\(Path is unconstrained\))");

    TimedPath path;
    path.line = static_cast<int>(at_ + 1);
    const int start = path.line;
    path.startpoint = expect_match(start, start_line, "'Startpoint: PORT (input port)'");
    path.endpoint = expect_match(start, end_line, "'Endpoint: PORT (output port)'");
    expect_match(start, group_line, "'Path Group: unconstrained'");
    expect_match(start, type_line, "'Path Type: max'");
    expect_match(start, header_line, "the column heading Cap Slew Delay Time Description");
    expect_match(start, dash_line, "a line of dashes");

    // ROWS
    std::vector<Row> rows;
    for (;;) {
      const std::size_t index = next_line(start);
      const std::string& line = lines_[index];
      const int number = static_cast<int>(index + 1);
      const auto words = split_words(line);
      if (words.size() == 4 && words[1] == "data" && words[2] == "arrival" && words[3] == "time") {
        const auto arrival = to_number(words[0]);
        if (!arrival) fail(number, "garbled arrival: " + line);
        path.arrival = *arrival;
        if (rows.empty() || std::fabs(*arrival - rows.back().time()) > kRowTolerance)
          fail(number, "the arrival is not the time of the last row");
        break;
      }
      auto row = parse_row(line, number);
      if (!row) fail(number, "garbled path row: " + line);
      rows.push_back(*row);
    }
    expect_match(start, dash_line, "a line of dashes");
    expect_match(start, closing_line, "'(Path is unconstrained)'");

    // STAGES
    if (rows.size() < 3 || rows[0].kind != "external") fail(start, "the path does not begin at its input external delay");
    if (std::fabs(rows[0].delay()) > kZeroTolerance || std::fabs(rows[0].time()) > kZeroTolerance)
      fail(rows[0].line, "an input external delay other than 0");
    const Row& in = rows[1];
    if (in.kind != "in" || in.name != path.startpoint) fail(in.line, "the second row is not the startpoint " + path.startpoint);
    if (in.rises != rows[0].rises) fail(in.line, "the startpoint changes its edge");
    if (std::fabs(in.slew() - set_slew) > kZeroTolerance)
      fail(in.line, "OpenSTA used an input slew of " + six_digits(in.slew()) + " ns, not the " + six_digits(set_slew) + " ns set");
    path.start_rises = in.rises;
    path.input_slew = in.slew();

    bool edge = in.rises;
    double time = in.time();
    std::size_t k = 2;
    auto check_time = [&](const Row& row) {
      if (std::fabs(time + row.delay() - row.time()) > kRowTolerance) fail(row.line, "the time is not the sum of the delays");
      time = row.time();
    };
    auto check_wire = [&](const Row& row) {
      if (std::fabs(row.delay()) > kZeroTolerance)
        fail(row.line, "a wire delay of " + six_digits(row.delay()) + " ns, which the deck would not hold");
      if (row.rises != edge) fail(row.line, "a net changes its edge");
    };
    while (k < rows.size() && rows[k].kind != "out") {
      if (k + 1 >= rows.size() || rows[k].kind == "in" || rows[k].kind == "external" || rows[k + 1].kind == "in" ||
          rows[k + 1].kind == "out" || rows[k + 1].kind == "external")
        fail(rows[k].line, "a cell's input row without its output row");
      const Row& input = rows[k];
      const Row& output = rows[k + 1];
      const std::size_t input_slash = input.name.rfind('/'), output_slash = output.name.rfind('/');
      if (input_slash == std::string::npos || output_slash == std::string::npos || input_slash == 0 || output_slash == 0)
        fail(input.line, "a cell row without INSTANCE/PIN");
      PathStage stage;
      stage.instance = input.name.substr(0, input_slash);
      stage.input_pin = input.name.substr(input_slash + 1);
      stage.output_pin = output.name.substr(output_slash + 1);
      stage.cell = input.kind;
      if (output.name.substr(0, output_slash) != stage.instance || output.kind != stage.cell)
        fail(output.line, "the output row is not of the cell " + stage.instance + " of the row before");
      check_wire(input);
      check_time(input);
      stage.input_rises = input.rises;
      stage.output_rises = output.rises;
      stage.delay = output.delay();
      stage.output_slew = output.slew();
      stage.line = output.line;
      check_time(output);
      edge = output.rises;
      path.stages.push_back(stage);
      k += 2;
    }
    if (k >= rows.size()) fail(rows.back().line, "the path does not end at an output port");
    const Row& out = rows[k];
    if (out.name != path.endpoint) fail(out.line, "the last row is not the endpoint " + path.endpoint);
    if (k + 1 != rows.size()) fail(rows[k + 1].line, "a row after the endpoint");
    check_wire(out);
    check_time(out);
    path.end_rises = out.rises;
    return path;
  }

  std::vector<std::string> lines_;
  std::string source_;
  std::size_t at_ = 0;
};

// CELL STATES
struct Evaluated {
  bool z = false, level = false;
};

Evaluated evaluate(const CellOutput& output, const std::map<std::string, bool>& values) {
  Evaluated result;
  result.z = output.three_state && output.three_state->evaluate(values);
  result.level = output.function.evaluate(values);
  return result;
}

enum class Sense { none, combinational, enable, disable };

Sense stage_sense(const CellOutput& output, const std::string& pin, bool input_rises, bool output_rises,
                  std::map<std::string, bool> values) {
  values[pin] = !input_rises;
  const Evaluated before = evaluate(output, values);
  values[pin] = input_rises;
  const Evaluated after = evaluate(output, values);
  if (after.z) return before.z ? Sense::none : Sense::disable;
  if (after.level != output_rises) return Sense::none;
  if (before.z) return Sense::enable;
  return before.level == after.level ? Sense::none : Sense::combinational;
}

// Every assignment of the free pins over the fixed levels, all low first.
std::vector<std::map<std::string, bool>> assignments(const std::vector<std::string>& free,
                                                     const std::map<std::string, bool>& fixed, const std::string& where) {
  if (free.size() > kMaxSideInputs) throw Error(where + " has more side inputs than a state search takes");
  std::vector<std::map<std::string, bool>> all;
  for (unsigned long row = 0; row < (1ul << free.size()); ++row) {
    auto values = fixed;
    for (std::size_t k = 0; k < free.size(); ++k) values[free[k]] = (row >> k) & 1;
    all.push_back(values);
  }
  return all;
}

const CellLogic& logic_of(const std::map<std::string, CellLogic>& cells, const std::string& cell, const std::string& instance) {
  const auto found = cells.find(cell);
  if (found == cells.end()) throw Error("cell " + cell + " of instance " + instance + " is not in the library");
  if (!found->second.inputs.empty() || !found->second.outputs.empty()) return found->second;
  throw Error("cell " + cell + " of instance " + instance + " has no pins in the library");
}

const CellOutput& output_of(const CellLogic& cell, const std::string& pin, const std::string& where) {
  for (const auto& output : cell.outputs)
    if (output.name == pin) return output;
  throw Error(where + ": " + pin + " is not an output of " + cell.name + " with a function in the library");
}

bool is_input(const CellLogic& cell, const std::string& pin) {
  return std::find(cell.inputs.begin(), cell.inputs.end(), pin) != cell.inputs.end();
}

bool is_constant(const std::string& net) { return net == "1'b0" || net == "1'b1"; }

// The side inputs of a stage: levels fixed by netlist constants, and the free ones.
struct Sides {
  std::map<std::string, bool> fixed;
  std::vector<std::string> free;
  std::vector<std::string> constants;        // PIN=LEVEL (net constant)
};

Sides stage_sides(const NetlistInstance& instance, const CellLogic& cell, const std::string& pin,
                  const std::map<std::string, std::size_t>& path_nets) {
  Sides sides;
  for (const auto& input : cell.inputs) {
    if (input == pin) continue;
    const auto connection = instance.nets.find(input);
    const std::string net = connection == instance.nets.end() ? "" : connection->second;
    if (path_nets.count(net))
      throw Error("side input " + input + " of " + instance.name + " (" + cell.name + ") is on the path net " + net +
                  ", so it cannot be held at a DC level");
    if (is_constant(net)) {
      sides.fixed[input] = net == "1'b1";
      sides.constants.push_back(input + "=" + (net == "1'b1" ? "1" : "0") + " (" + net + " in the netlist)");
    } else {
      sides.free.push_back(input);
    }
  }
  return sides;
}

std::string stage_name(std::size_t index, const PathStage& stage) {
  return "stage " + std::to_string(index + 1) + " (" + stage.instance + " " + stage.cell + " " + stage.input_pin + " to " +
         stage.output_pin + ")";
}

// Checks that a record's state is over exactly the other inputs of the cell.
void check_record_state(const std::map<std::string, bool>& state, const CellLogic& cell, const std::string& related,
                        const std::string& record) {
  std::set<std::string> wanted(cell.inputs.begin(), cell.inputs.end());
  wanted.erase(related);
  std::set<std::string> given;
  for (const auto& [pin, level] : state) given.insert(pin);
  if (given != wanted)
    throw Error(record + ": the state '" + levels_text(state) + "' of " + related + " is not over the other inputs of " +
                cell.name + " in the library");
}

std::string record_path(const StateRecords& records, const std::string& cell) {
  return (std::filesystem::path(records.folder()) / (cell + ".json")).string();
}

// TIE CHOICE FOR A CELL OFF THE PATH
// The switching inputs, on path nets or driven by another off-path cell,
// follow the path and every other input is tied. Every output on a path net
// must be in high impedance whatever the switching inputs do, while every
// other output must be driven.
struct OffPathChoice {
  std::map<std::string, bool> ties;
  std::string source;
};

OffPathChoice off_path_ties(const NetlistInstance& instance, const CellLogic& cell,
                            const std::vector<std::string>& connected, const std::vector<std::string>& path_outputs,
                            const std::map<std::string, bool>& fixed, const std::vector<std::string>& free,
                            const StateRecords& records) {
  const auto combos = assignments(connected, {}, instance.name);
  auto valid = [&](const std::map<std::string, bool>& ties) {
    for (const auto& combo : combos) {
      auto values = ties;
      for (const auto& [pin, level] : combo) values[pin] = level;
      for (const auto& output : cell.outputs) {
        const bool on_path = std::find(path_outputs.begin(), path_outputs.end(), output.name) != path_outputs.end();
        if (evaluate(output, values).z != on_path) return false;
      }
    }
    return true;
  };
  auto sensitised = [&](const std::map<std::string, bool>& ties) {
    for (const auto& pin : connected)
      for (const auto& combo : combos) {
        auto values = ties;
        for (const auto& [name, level] : combo) values[name] = level;
        for (const auto& output : cell.outputs) {
          values[pin] = false;
          const auto low = evaluate(output, values);
          values[pin] = true;
          const auto high = evaluate(output, values);
          if (!low.z && !high.z && low.level != high.level) return true;
        }
      }
    return false;
  };

  if (free.empty()) {
    if (!valid(fixed)) throw Error(instance.name + " (" + cell.name + ") off the path: its netlist constants leave an output undefined");
    return {fixed, fixed.empty() ? "every input switching" : "netlist constants"};
  }

  // The record's states sensitise its pin, as the pin capacitance was measured
  if (path_outputs.empty() && !connected.empty() && !cell.outputs.empty()) {
    const std::string& pin = connected.front();
    for (const bool rises : {true, false}) {
      const auto states = records.states(cell.name, pin, cell.outputs.front().name, "combinational", rises);
      if (!states) continue;
      for (std::size_t k = 0; k < states->size(); ++k) {
        const auto& state = (*states)[k];
        check_record_state(state, cell, pin, record_path(records, cell.name));
        std::map<std::string, bool> ties = fixed;
        bool clash = false;
        for (const auto& name : free) ties[name] = state.at(name);
        for (const auto& [name, level] : fixed)
          if (state.count(name) && state.at(name) != level) clash = true;
        if (!clash && valid(ties))
          return {ties, "record, state " + std::to_string(k + 1) + " of " + pin + " for the " + (rises ? "rising" : "falling") +
                            " output"};
      }
    }
  }

  std::optional<std::map<std::string, bool>> first_valid;
  for (const auto& ties : assignments(free, fixed, instance.name)) {
    if (!valid(ties)) continue;
    if (path_outputs.empty() && sensitised(ties)) return {ties, "Liberty function, first state that sensitises a switching pin"};
    if (!first_valid) first_valid = ties;
  }
  if (first_valid)
    return {*first_valid, path_outputs.empty() ? "Liberty function, first state with every output driven"
                                               : "Liberty function, first state that disables the outputs on the path"};
  throw Error(instance.name + " (" + cell.name + ") off the path: no tie of its other inputs " +
              (path_outputs.empty() ? std::string("keeps every output driven") : std::string("disables its outputs on the path nets")));
}

std::string spice_name(const std::string& text) {
  std::string out;
  for (char c : text) out += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(static_cast<unsigned char>(c))) : '_';
  return out;
}

}  // namespace

// OPENSTA PATHS
PathReport parse_path_report(const std::string& text, const std::string& source) { return ReportParser(text, source).run(); }

std::vector<std::size_t> worst_paths(const std::vector<TimedPath>& paths,
                                     const std::function<std::string(const TimedPath&)>& reason,
                                     std::vector<std::string>* skipped) {
  if (paths.empty()) throw Error("no path to choose from");
  std::vector<std::size_t> kept;
  std::vector<std::pair<double, std::string>> passed_over;
  for (std::size_t k = 0; k < paths.size(); ++k) {
    const std::string why = reason ? reason(paths[k]) : "";
    if (why.empty()) {
      kept.push_back(k);
      continue;
    }
    passed_over.emplace_back(paths[k].arrival, paths[k].startpoint + " to " + paths[k].endpoint + " at " +
                                                   six_digits(paths[k].arrival) + " ns: " + why);
  }
  if (kept.empty()) throw Error("every path that OpenSTA listed is passed over; the first: " + passed_over.front().second);

  double worst = paths[kept.front()].arrival;
  for (std::size_t k : kept) worst = std::max(worst, paths[k].arrival);
  auto same = [&](const TimedPath& a, const TimedPath& b) {
    if (a.startpoint != b.startpoint || a.endpoint != b.endpoint || a.start_rises != b.start_rises ||
        a.stages.size() != b.stages.size())
      return false;
    for (std::size_t s = 0; s < a.stages.size(); ++s) {
      const PathStage &x = a.stages[s], &y = b.stages[s];
      if (x.instance != y.instance || x.input_pin != y.input_pin || x.output_pin != y.output_pin ||
          x.input_rises != y.input_rises || x.output_rises != y.output_rises)
        return false;
    }
    return true;
  };
  std::vector<std::size_t> tied;
  for (std::size_t k : kept) {
    if (worst - paths[k].arrival > kTieTolerance) continue;
    if (std::none_of(tied.begin(), tied.end(), [&](std::size_t t) { return same(paths[t], paths[k]); })) tied.push_back(k);
  }
  if (skipped)
    for (const auto& [arrival, text] : passed_over)
      if (arrival >= worst - kTieTolerance) skipped->push_back(text);
  return tied;
}

// CELL LOGIC
std::map<std::string, CellLogic> library_logic(const std::string& liberty_path) {
  const liberty::Group root = liberty::parse_file(liberty_path);
  if (root.type != "library") throw Error(liberty_path, root.line, "top-level group is " + root.type + ", not library");
  auto value_of = [](const liberty::Group& group, const std::string& name) -> std::string {
    for (const auto& attribute : group.attributes)
      if (attribute.name == name && !attribute.values.empty()) return attribute.values.front();
    return "";
  };

  std::map<std::string, CellLogic> cells;
  for (const auto& group : root.groups) {
    if (group.type != "cell") continue;
    if (group.names.size() != 1) throw Error(liberty_path, group.line, "a cell group must have one name");
    CellLogic cell;
    cell.name = group.names[0];
    for (const auto& pin : group.groups) {
      if (pin.type != "pin") continue;
      const std::string direction = value_of(pin, "direction");
      for (const auto& name : pin.names) {
        if (direction == "input") cell.inputs.push_back(name);
        if (direction != "output") continue;
        const std::string function = value_of(pin, "function");
        if (function.empty()) throw Error(liberty_path, pin.line, "output " + name + " of " + cell.name + " has no function");
        CellOutput output{name, logic::Expression::parse(function), std::nullopt};
        const std::string three_state = value_of(pin, "three_state");
        if (!three_state.empty()) output.three_state = logic::Expression::parse(three_state);
        cell.outputs.push_back(output);
      }
    }
    if (!cells.emplace(cell.name, cell).second) throw Error(liberty_path, group.line, "cell " + cell.name + " repeated");
  }
  if (cells.empty()) throw Error(liberty_path, "the library holds no cell");
  return cells;
}

StateRecords::StateRecords(std::string folder) : folder_(std::move(folder)) {}

std::optional<std::vector<std::map<std::string, bool>>> StateRecords::states(const std::string& cell,
                                                                             const std::string& related,
                                                                             const std::string& output,
                                                                             const std::string& timing_type,
                                                                             bool output_rises) const {
  if (folder_.empty()) return std::nullopt;
  const std::string path = record_path(*this, cell);
  std::ifstream in(path);
  if (!in) return std::nullopt;
  nlohmann::json record;
  try {
    record = nlohmann::json::parse(in);
  } catch (const std::exception& error) {
    throw Error(path, std::string("not a characterisation record: ") + error.what());
  }
  if (!record.contains("pairs") || !record["pairs"].is_array()) throw Error(path, "the record holds no pairs");
  try {
    for (const auto& pair : record["pairs"]) {
      if (pair.at("related") != related || pair.at("output") != output || pair.at("timing_type") != timing_type) continue;
      for (const auto& arc : pair.at("arcs")) {
        if (arc.at("when") != "") continue;
        std::vector<std::map<std::string, bool>> states;
        for (const auto& text : arc.at(output_rises ? "rise_states" : "fall_states")) {
          std::map<std::string, bool> state;
          const std::string line = text.get<std::string>();
          if (line != "(no side input)") {
            for (const auto& word : split_words(line)) {
              const std::size_t equals = word.find('=');
              const std::string level = equals == std::string::npos ? "" : word.substr(equals + 1);
              if (equals == 0 || (level != "0" && level != "1") || !state.emplace(word.substr(0, equals), level == "1").second)
                throw Error(path, "garbled state '" + line + "' of " + related + " to " + output);
            }
          }
          states.push_back(state);
        }
        if (states.empty()) throw Error(path, "no state of " + related + " to " + output + " for the " + edge_word(output_rises));
        return states;
      }
    }
  } catch (const nlohmann::json::exception& error) {
    throw Error(path, std::string("a pair or arc lacks a field: ") + error.what());
  }
  return std::nullopt;
}

std::string unsimulated_reason(const TimedPath& path, const MappedNetlist& netlist,
                               const std::map<std::string, CellLogic>& cells) {
  if (path.stages.empty()) return "no cell on the path";
  std::set<std::string> path_nets;
  for (const auto& stage : path.stages)
    if (const NetlistInstance* instance = netlist.instance(stage.instance))
      for (const auto& pin : {stage.input_pin, stage.output_pin})
        if (const auto net = instance->nets.find(pin); net != instance->nets.end()) path_nets.insert(net->second);

  for (std::size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage& stage = path.stages[k];
    const NetlistInstance* instance = netlist.instance(stage.instance);
    const auto cell = cells.find(stage.cell);
    if (!instance || cell == cells.end()) continue;

    // A path that reconverges moves a side input with it
    for (const auto& input : cell->second.inputs) {
      if (input == stage.input_pin) continue;
      const auto net = instance->nets.find(input);
      if (net != instance->nets.end() && path_nets.count(net->second))
        return stage_name(k, stage) + " has its side input " + input + " on the path net " + net->second +
               ", so the path reconverges and the input cannot be held at a DC level";
    }

    const auto output = std::find_if(cell->second.outputs.begin(), cell->second.outputs.end(),
                                     [&](const CellOutput& item) { return item.name == stage.output_pin; });
    if (output == cell->second.outputs.end()) continue;
    std::map<std::string, bool> fixed;
    std::vector<std::string> free;
    for (const auto& input : cell->second.inputs) {
      if (input == stage.input_pin) continue;
      const auto connection = instance->nets.find(input);
      const std::string net = connection == instance->nets.end() ? "" : connection->second;
      if (is_constant(net)) fixed[input] = net == "1'b1";
      else free.push_back(input);
    }
    bool drives = false, disables = false;
    for (const auto& state : assignments(free, fixed, stage.instance)) {
      const Sense sense = stage_sense(*output, stage.input_pin, stage.input_rises, stage.output_rises, state);
      drives = drives || sense == Sense::combinational || sense == Sense::enable;
      disables = disables || sense == Sense::disable;
    }
    if (!drives && disables) return stage_name(k, stage) + " is a three-state disable arc";
  }
  return "";
}

// PATH CIRCUIT
PathCircuit build_path_circuit(const TimedPath& path, const MappedNetlist& netlist,
                               const std::map<std::string, CellLogic>& cells, const StateRecords& records) {
  if (path.stages.empty()) throw Error("the path from " + path.startpoint + " to " + path.endpoint + " holds no cell");
  PathCircuit circuit;
  circuit.start_rises = path.start_rises;
  circuit.end_rises = path.end_rises;
  circuit.rises.push_back(path.start_rises);
  for (const auto& stage : path.stages) circuit.rises.push_back(stage.output_rises);

  // PATH NETS
  if (std::find(netlist.inputs.begin(), netlist.inputs.end(), path.startpoint) == netlist.inputs.end())
    throw Error("startpoint " + path.startpoint + " is not an input of module " + netlist.module);
  if (std::find(netlist.outputs.begin(), netlist.outputs.end(), path.endpoint) == netlist.outputs.end())
    throw Error("endpoint " + path.endpoint + " is not an output of module " + netlist.module);
  circuit.nets.push_back(netlist.port_net(path.startpoint));
  std::vector<const NetlistInstance*> instances;
  for (std::size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage& stage = path.stages[k];
    const NetlistInstance* instance = netlist.instance(stage.instance);
    if (!instance) throw Error(stage_name(k, stage) + ": module " + netlist.module + " has no instance " + stage.instance);
    if (instance->cell != stage.cell)
      throw Error(stage_name(k, stage) + ": the netlist's " + stage.instance + " is a " + instance->cell);
    const auto input = instance->nets.find(stage.input_pin);
    if (input == instance->nets.end() || input->second != circuit.nets.back())
      throw Error(stage_name(k, stage) + ": pin " + stage.input_pin + " is not on net " + circuit.nets.back() +
                  " in the netlist");
    const auto output = instance->nets.find(stage.output_pin);
    if (output == instance->nets.end() || output->second.empty() || is_constant(output->second))
      throw Error(stage_name(k, stage) + ": pin " + stage.output_pin + " drives no net in the netlist");
    if (std::find(circuit.nets.begin(), circuit.nets.end(), output->second) != circuit.nets.end())
      throw Error(stage_name(k, stage) + ": net " + output->second + " is on the path twice");
    circuit.nets.push_back(output->second);
    instances.push_back(instance);
  }
  if (netlist.port_net(path.endpoint) != circuit.nets.back())
    throw Error("endpoint " + path.endpoint + " is not on net " + circuit.nets.back() + " in the netlist");
  std::map<std::string, std::size_t> path_nets;
  for (std::size_t k = 0; k < circuit.nets.size(); ++k) {
    if (is_constant(circuit.nets[k])) throw Error("the path runs through the constant net " + circuit.nets[k]);
    path_nets[circuit.nets[k]] = k;
  }
  for (const auto& input : netlist.inputs)
    for (std::size_t k = 1; k < circuit.nets.size(); ++k)
      if (netlist.net_of.at(input) == circuit.nets[k])
        throw Error("path net " + circuit.nets[k] + " is also the input port " + input);

  // STAGES
  for (std::size_t k = 0; k < path.stages.size(); ++k) {
    const PathStage& stage = path.stages[k];
    const NetlistInstance& instance = *instances[k];
    const CellLogic& cell = logic_of(cells, stage.cell, stage.instance);
    const std::string where = stage_name(k, stage);
    if (!is_input(cell, stage.input_pin)) throw Error(where + ": " + stage.input_pin + " is not an input of " + cell.name);
    const CellOutput& output = output_of(cell, stage.output_pin, where);
    const Sides sides = stage_sides(instance, cell, stage.input_pin, path_nets);

    DeckCell deck;
    deck.role = DeckRole::stage;
    deck.instance = stage.instance;
    deck.cell = stage.cell;
    deck.on_path = {stage.input_pin + " (" + circuit.nets[k] + ")", stage.output_pin + " (" + circuit.nets[k + 1] + ")"};

    // SIDE STATE
    // The record lists the states of the unconditional arc slowest first, so
    // the first one that gives this stage's edges is taken.
    std::optional<std::map<std::string, bool>> chosen;
    Sense sense = Sense::none;
    bool record_seen = false;
    for (const std::string type : {"combinational", "three_state_enable"}) {
      if (chosen) break;
      const auto states = records.states(stage.cell, stage.input_pin, stage.output_pin, type, stage.output_rises);
      if (!states) continue;
      record_seen = true;
      for (std::size_t s = 0; s < states->size() && !chosen; ++s) {
        const auto& state = (*states)[s];
        check_record_state(state, cell, stage.input_pin, record_path(records, stage.cell));
        bool clash = false;
        for (const auto& [pin, level] : sides.fixed)
          if (state.at(pin) != level) clash = true;
        if (clash) continue;
        const Sense found = stage_sense(output, stage.input_pin, stage.input_rises, stage.output_rises, state);
        if (found != Sense::combinational && found != Sense::enable) continue;
        chosen = state;
        sense = found;
        deck.tie_source = "record, " + type + " state " + std::to_string(s + 1) + " of " + std::to_string(states->size()) +
                          " for the " + (stage.output_rises ? "rising" : "falling") + " output";
      }
    }
    if (!chosen) {
      bool disable = false;
      for (const auto& state : assignments(sides.free, sides.fixed, where)) {
        const Sense found = stage_sense(output, stage.input_pin, stage.input_rises, stage.output_rises, state);
        if (found == Sense::disable) disable = true;
        if (found != Sense::combinational && found != Sense::enable) continue;
        chosen = state;
        sense = found;
        deck.tie_source = record_seen ? "Liberty function, because no state of the record gives these edges"
                                      : "Liberty function, first sensitising state (no record)";
        break;
      }
      if (!chosen)
        throw Error(where + ": no side state takes " + stage.output_pin + " " + (stage.output_rises ? "high" : "low") +
                    " when " + stage.input_pin + (stage.input_rises ? " rises" : " falls") +
                    (disable ? ", because it is a three-state disable arc" : ""));
    }
    for (std::size_t c = 0; c < sides.constants.size(); ++c)
      deck.tie_source += (c == 0 ? "; tied by the netlist: " : ", ") + sides.constants[c];
    deck.ties = *chosen;
    deck.enable = sense == Sense::enable;
    if (deck.enable) circuit.held[k + 1] = !stage.output_rises;

    deck.nets[stage.input_pin] = "p" + std::to_string(k);
    deck.nets[stage.output_pin] = "p" + std::to_string(k + 1);
    for (const auto& [pin, level] : deck.ties) deck.nets[pin] = level ? "tie_high" : "tie_low";
    for (const auto& other : cell.outputs)
      if (other.name != stage.output_pin)
        deck.nets[other.name] = "s" + std::to_string(k + 1) + "_" + spice_name(other.name);
    circuit.cells.push_back(deck);
  }

  // OTHER CELLS ON PATH NETS
  struct Driver {
    std::string deck_net, pin;               // pin as INSTANCE (CELL) pin PIN
  };
  std::map<std::string, Driver> drivers;     // design net -> the off-path output on it
  std::set<std::string> placed;
  for (const auto& stage : path.stages) placed.insert(stage.instance);
  std::size_t others = 0;

  auto place = [&](const NetlistInstance& instance, const CellLogic& cell, const std::vector<std::string>& connected,
                   const std::vector<std::string>& path_outputs) {
    std::map<std::string, bool> fixed;
    std::vector<std::string> free;
    for (const auto& input : cell.inputs) {
      if (std::find(connected.begin(), connected.end(), input) != connected.end()) continue;
      const auto connection = instance.nets.find(input);
      const std::string net = connection == instance.nets.end() ? "" : connection->second;
      if (is_constant(net)) fixed[input] = net == "1'b1";
      else free.push_back(input);
    }
    const OffPathChoice choice = off_path_ties(instance, cell, connected, path_outputs, fixed, free, records);

    ++others;
    DeckCell deck;
    deck.role = path_outputs.empty() ? DeckRole::load : DeckRole::disabled_driver;
    deck.instance = instance.name;
    deck.cell = instance.cell;
    deck.ties = choice.ties;
    deck.tie_source = choice.source;
    auto deck_net = [&](const std::string& net) {
      const auto on_path = path_nets.find(net);
      return on_path != path_nets.end() ? "p" + std::to_string(on_path->second) : drivers.at(net).deck_net;
    };
    for (const auto& pin : connected) {
      deck.nets[pin] = deck_net(instance.nets.at(pin));
      deck.on_path.push_back(pin + " (" + instance.nets.at(pin) + ")");
    }
    for (const auto& pin : path_outputs) {
      deck.nets[pin] = deck_net(instance.nets.at(pin));
      deck.on_path.push_back(pin + " (" + instance.nets.at(pin) + ")");
    }
    for (const auto& [pin, level] : deck.ties) deck.nets[pin] = level ? "tie_high" : "tie_low";

    // OUTPUTS OFF THE PATH
    for (const auto& output : cell.outputs) {
      if (deck.nets.count(output.name)) continue;
      const std::string name = "o" + std::to_string(others) + "_" + spice_name(output.name);
      deck.nets[output.name] = name;
      const auto connection = instance.nets.find(output.name);
      if (connection == instance.nets.end() || connection->second.empty() || is_constant(connection->second)) continue;
      const Driver driver{name, instance.name + " (" + cell.name + ") pin " + output.name};
      const auto [known, added] = drivers.emplace(connection->second, driver);
      if (!added)
        throw Error("net " + connection->second + " has two drivers off the path, " + known->second.pin + " and " +
                    driver.pin);
    }
    placed.insert(instance.name);
    circuit.cells.push_back(deck);
  };

  for (const auto& instance : netlist.instances) {
    if (placed.count(instance.name)) continue;
    std::vector<std::string> connected, path_outputs;
    for (const auto& [pin, net] : instance.nets) {
      if (!path_nets.count(net)) continue;
      const CellLogic& cell = logic_of(cells, instance.cell, instance.name);
      if (is_input(cell, pin)) connected.push_back(pin);
      else path_outputs.push_back(pin);
    }
    if (connected.empty() && path_outputs.empty()) continue;
    const CellLogic& cell = logic_of(cells, instance.cell, instance.name);
    for (const auto& pin : path_outputs) {
      const CellOutput& output = output_of(cell, pin, instance.name);
      if (!output.three_state)
        throw Error("net " + instance.nets.at(pin) + " of the path has a second driver, " + instance.name + " (" + cell.name +
                    ") pin " + pin + ", which has no high-impedance state");
    }
    place(instance, cell, connected, path_outputs);
  }

  // LOADS OF OFF-PATH CELLS
  // A cell whose input an off-path output drives is placed as a load, and so
  // on down its fan-out. Every cell with a pin on a path net is placed above,
  // so none of these can drive a path net.
  for (bool grown = true; grown;) {
    grown = false;
    for (const auto& instance : netlist.instances) {
      if (placed.count(instance.name)) continue;
      if (std::none_of(instance.nets.begin(), instance.nets.end(),
                       [&](const auto& connection) { return drivers.count(connection.second) > 0; }))
        continue;
      const CellLogic& cell = logic_of(cells, instance.cell, instance.name);
      std::vector<std::string> connected;
      for (const auto& [pin, net] : instance.nets)
        if (drivers.count(net) && is_input(cell, pin)) connected.push_back(pin);
      if (connected.empty()) continue;
      place(instance, cell, connected, {});
      grown = true;
    }
  }

  // OUTPUT PORTS
  circuit.output_ports.assign(circuit.nets.size(), 0);
  for (const auto& output : netlist.outputs) {
    const auto found = path_nets.find(netlist.net_of.at(output));
    if (found != path_nets.end()) ++circuit.output_ports[found->second];
  }
  return circuit;
}

// DECK
std::pair<double, double> path_window(const TimedPath& path) {
  if (path.stages.empty() || !(path.arrival > 0)) throw Error("a path without a positive arrival cannot plan a transient");
  double shortest = 1e9;
  for (const auto& stage : path.stages) {
    shortest = std::min(shortest, std::max(std::fabs(stage.delay), 0.010));
    if (stage.output_slew > 0) shortest = std::min(shortest, stage.output_slew);
  }
  const double window = (4 * path.arrival + 1.0) * 1e-9;
  const double step = std::max(shortest / 20, 0.05e-3) * 1e-9;
  return {window, step};
}

PathDeck path_deck(const PathCircuit& circuit, const std::string& name, const std::string& template_text,
                   const std::map<std::string, std::vector<std::string>>& ports, const PathDeckSettings& settings) {
  if (!(settings.slew > 0) || !(settings.window > 0) || !(settings.max_step > 0))
    throw Error("design path deck " + name + " needs a positive slew, window and step");
  if (!(settings.slew_upper > settings.slew_lower) || !(settings.derate > 0))
    throw Error("design path deck " + name + " needs slew thresholds in order and a positive derate");
  if (!(settings.load >= 0) || !std::isfinite(settings.load))
    throw Error("design path deck " + name + " needs a load of zero or more on its output ports");
  const double vdd = settings.vdd;
  const double ramp = settings.slew * settings.derate / (settings.slew_upper - settings.slew_lower);
  const std::size_t last = circuit.nets.size() - 1;
  PathDeck deck;
  deck.tag = name;

  // INSTANCES
  std::ostringstream stages, others, loads, held, crossings, arrivals, prints;
  std::size_t stage_count = 0, other_count = 0;
  for (const auto& cell : circuit.cells) {
    const auto found = ports.find(cell.cell);
    if (found == ports.end()) throw Error("no .subckt port list for " + cell.cell);
    std::ostringstream& out = cell.role == DeckRole::stage ? stages : others;
    const std::string role = cell.role == DeckRole::stage ? "stage" : cell.role == DeckRole::load ? "load" : "driver";
    const std::size_t number = cell.role == DeckRole::stage ? ++stage_count : ++other_count;
    out << "* " << cell.instance << " (" << cell.cell << ")";
    for (const auto& pin : cell.on_path) out << " " << pin;
    if (cell.role == DeckRole::disabled_driver) out << ", disabled";
    out << "\nX" << role << number;
    std::set<std::string> used;
    for (const auto& port : found->second) {
      if (port == "VDD") out << " vdd";
      else if (port == "VSS") out << " vss";
      else {
        const auto net = cell.nets.find(port);
        if (net == cell.nets.end()) throw Error("port " + port + " of " + cell.cell + " has no net in the deck (" + cell.instance + ")");
        out << " " << net->second;
        used.insert(port);
      }
    }
    out << " " << cell.cell << "\n";
    for (const auto& [pin, net] : cell.nets)
      if (!used.count(pin)) throw Error(cell.cell + " has no port " + pin + " in the netlist (" + cell.instance + ")");
  }
  if (other_count == 0) others << "* none\n";

  for (std::size_t k = 0; k < circuit.nets.size(); ++k) {
    if (circuit.output_ports[k] == 0) continue;
    loads << "* " << circuit.nets[k] << ", " << circuit.output_ports[k] << " output port" << (circuit.output_ports[k] == 1 ? "" : "s");
    if (settings.load > 0)
      loads << "\nCport" << k << " p" << k << " 0 " << spice::deck_number(settings.load * circuit.output_ports[k]) << "\n";
    else
      loads << " without a load of its own\n";
  }
  if (loads.tellp() == 0) loads << "* none\n";
  for (const auto& [net, level] : circuit.held)
    held << "* " << circuit.nets[net] << " starts at the rail opposite to its edge, as an enable arc's tables assume\n"
         << ".ic v(p" << net << ")=" << spice::deck_number(level ? vdd : 0.0) << "\n";

  // MEASURES
  // Each path net's first crossing of its own edge, so that the stage delays
  // come from the same run as the path delay.
  for (std::size_t k = 1; k < circuit.nets.size(); ++k) {
    const std::string index = std::to_string(k);
    crossings << "meas tran cross_" << index << " when v(p" << index << ")="
              << spice::deck_number((circuit.rises[k] ? settings.output_rise : settings.output_fall) * vdd) << " "
              << (circuit.rises[k] ? "rise" : "fall") << "=1\n";
    arrivals << "let arrival_" << index << " = cross_" << index << " - cross_0\n";
    prints << "echo probearc " << deck.tag << " arrival_" << index << " = $&arrival_" << index << "\n";
    deck.results.push_back("arrival_" + index);
  }
  deck.expected["slew"] = settings.slew;
  deck.expected["vdd"] = vdd;
  deck.results.push_back("output_start");
  deck.results.push_back("output_end");

  std::map<std::string, std::string> fields;
  fields["name"] = name;
  fields["description"] = circuit.nets.front() + " " + (circuit.start_rises ? "rising" : "falling") + " to " + circuit.nets.back() +
                          " " + (circuit.end_rises ? "rising" : "falling");
  fields["models"] = settings.models;
  fields["netlist"] = settings.netlist;
  fields["temperature"] = spice::deck_number(settings.temperature);
  fields["vdd"] = spice::deck_number(vdd);
  fields["slew"] = spice::deck_number(settings.slew);
  fields["ramp"] = spice::deck_number(ramp);
  fields["from_level"] = spice::deck_number(circuit.start_rises ? 0.0 : vdd);
  fields["edge"] = spice::pwl_numbers(settings.waveform, settings.edge_delay, ramp, circuit.start_rises ? 0.0 : vdd,
                                      circuit.start_rises ? vdd : 0.0);
  // Past the edge's last breakpoint, on which a stop time stalls ngspice
  fields["edge_end"] = spice::deck_number(settings.edge_delay + ramp * (settings.waveform.duration() + 0.01));
  fields["stages"] = stages.str();
  fields["others"] = others.str();
  fields["output_loads"] = loads.str();
  fields["held"] = held.str();
  fields["tag"] = deck.tag;
  fields["step"] = spice::deck_number(settings.max_step);
  fields["stop"] = spice::deck_number(settings.edge_delay + ramp * settings.waveform.duration() + settings.window);
  fields["input_edge"] = circuit.start_rises ? "rise" : "fall";
  fields["input_low"] = spice::deck_number(settings.slew_lower * vdd);
  fields["input_high"] = spice::deck_number(settings.slew_upper * vdd);
  fields["input_mid"] = spice::deck_number((circuit.start_rises ? settings.input_rise : settings.input_fall) * vdd);
  fields["derate"] = spice::deck_number(settings.derate);
  fields["endpoint"] = "p" + std::to_string(last);
  // The run ends once the endpoint is within 5% of its new rail
  fields["stop_condition"] = circuit.end_rises ? "> " + spice::deck_number(0.95 * vdd) : "< " + spice::deck_number(0.05 * vdd);
  fields["crossings"] = crossings.str();
  fields["arrivals"] = arrivals.str();
  fields["prints"] = prints.str();
  deck.text = spice::render(template_text, fields, "design_path.sp");
  return deck;
}

// VERDICT
PathVerdict judge_design_path(double sta_ns, double spice_ns, double bound) {
  if (!std::isfinite(sta_ns) || !(sta_ns > 0)) throw Error("the OpenSTA path delay " + six_digits(sta_ns) + " ns is not a positive number");
  if (!std::isfinite(spice_ns) || !(spice_ns > 0))
    throw Error("the ngspice path delay " + six_digits(spice_ns) + " ns is not a positive number");
  if (!std::isfinite(bound) || !(bound > 0)) throw Error("the bound must be a positive fraction");
  PathVerdict verdict;
  verdict.sta = sta_ns;
  verdict.spice = spice_ns;
  verdict.error = (sta_ns - spice_ns) / spice_ns;
  verdict.pass = std::fabs(verdict.error) <= bound;
  return verdict;
}

std::size_t slowest_simulated(const std::vector<double>& spice_delays) {
  if (spice_delays.empty()) throw Error("no simulated path to judge");
  std::size_t slowest = 0;
  for (std::size_t k = 1; k < spice_delays.size(); ++k)
    if (spice_delays[k] > spice_delays[slowest]) slowest = k;
  return slowest;
}

}  // namespace probearc::checks
