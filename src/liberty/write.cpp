#include <algorithm>
#include <cctype>
#include <cmath>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "liberty/liberty.hpp"
#include "liberty/text.hpp"

namespace probearc::liberty {

namespace {

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t");
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

bool is_name(const std::string& text) {
  if (text.empty()) return false;
  return std::all_of(text.begin(), text.end(), [](char c) {
    return std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  });
}

bool is_identifier(const std::string& text) {
  return is_name(text) && !std::isdigit(static_cast<unsigned char>(text[0]));
}

// EXPRESSION CHECK
// Liberty Boolean syntax: ! and ' for NOT, & * or a space for AND, | + for OR,
// ^ for XOR, 0, 1 and parentheses. Returns the pin names used.
class ExpressionCheck {
 public:
  explicit ExpressionCheck(const std::string& text) : text_(text) {}

  std::set<std::string> run() {
    skip_space();
    if (at_ >= text_.size()) fail("is empty");
    disjunction();
    if (at_ < text_.size()) fail("has '" + std::string(1, text_[at_]) + "' where an operator belongs");
    return names_;
  }

 private:
  [[noreturn]] void fail(const std::string& problem) const {
    throw Error("expression '" + text_ + "' " + problem);
  }

  void skip_space() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }

  bool accept(const char* operators) {
    skip_space();
    if (at_ < text_.size() && std::string(operators).find(text_[at_]) != std::string::npos) {
      ++at_;
      skip_space();
      return true;
    }
    return false;
  }

  bool starts_operand() const {
    if (at_ >= text_.size()) return false;
    const char c = text_[at_];
    return c == '!' || c == '(' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }

  void disjunction() {
    exclusive();
    while (accept("|+")) exclusive();
  }

  void exclusive() {
    conjunction();
    while (accept("^")) conjunction();
  }

  void conjunction() {
    unary();
    for (;;) {
      if (accept("&*")) {
        unary();
      } else if (starts_operand()) {
        unary();
      } else {
        return;
      }
    }
  }

  void unary() {
    skip_space();
    if (accept("!")) {
      unary();
      return;
    }
    primary();
    while (at_ < text_.size() && text_[at_] == '\'') ++at_;
    skip_space();
  }

  void primary() {
    if (at_ >= text_.size()) fail("ends where an operand belongs");
    if (text_[at_] == '(') {
      ++at_;
      skip_space();
      disjunction();
      if (at_ >= text_.size() || text_[at_] != ')') fail("has an unclosed '('");
      ++at_;
      return;
    }
    const std::size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
    const std::string word = text_.substr(start, at_ - start);
    if (word == "0" || word == "1") return;
    if (word.empty()) fail("has an operator where an operand belongs");
    if (!is_identifier(word)) fail("has bad name '" + word + "'");
    names_.insert(word);
  }

  const std::string& text_;
  std::size_t at_ = 0;
  std::set<std::string> names_;
};

// SDF CONDITION
// Only a when that is an AND of literals gets an sdf_cond.
std::string sdf_condition(const std::string& when) {
  std::string condition;
  std::size_t start = 0;
  for (;;) {
    const std::size_t split = when.find_first_of("&*", start);
    const std::size_t length = split == std::string::npos ? std::string::npos : split - start;
    const std::string literal = trim(when.substr(start, length));
    const bool negated = !literal.empty() && literal[0] == '!';
    const std::string name = negated ? trim(literal.substr(1)) : literal;
    if (!is_identifier(name)) return "";
    if (!condition.empty()) condition += " && ";
    condition += name + (negated ? " == 1'b0" : " == 1'b1");
    if (split == std::string::npos) break;
    start = split + 1;
  }
  return "(" + condition + ")";
}

std::string shape_name(const Table& table) {
  return "delay_template_" + std::to_string(table.index_1.size()) + "x" + std::to_string(table.index_2.size());
}

std::string joined(const std::vector<double>& values) {
  std::string text;
  for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + detail::format_value(values[i]);
  return text;
}

std::string exact_list(const std::vector<double>& values) {
  if (values.empty()) throw Error("header has an empty delay template index");
  std::string text;
  for (std::size_t i = 0; i < values.size(); ++i) text += (i ? ", " : "") + detail::format_exact(values[i]);
  return text;
}

std::string quoted(const std::string& text) {
  if (text.find('"') != std::string::npos) throw Error("Liberty string holds a quote: " + text);
  return "\"" + text + "\"";
}

// CELL CHECKS
void check_table(const Table& table, const std::string& where) {
  if (table.index_1.empty() || table.index_2.empty()) throw Error(where + " has an empty index");
  for (const auto* index : {&table.index_1, &table.index_2}) {
    for (std::size_t i = 0; i < index->size(); ++i) {
      if (!std::isfinite((*index)[i]) || (i && !((*index)[i] > (*index)[i - 1]))) {
        throw Error(where + " index is not finite and strictly increasing");
      }
    }
  }
  if (table.values.size() != table.index_1.size()) {
    throw Error(where + " has " + std::to_string(table.values.size()) + " rows for " +
                std::to_string(table.index_1.size()) + " index_1 points");
  }
  for (const auto& row : table.values) {
    if (row.size() != table.index_2.size()) {
      throw Error(where + " has a row of " + std::to_string(row.size()) + " values for " +
                  std::to_string(table.index_2.size()) + " index_2 points");
    }
    for (double value : row) {
      if (!std::isfinite(value)) throw Error(where + " holds a value that is not finite");
    }
  }
}

void check_names(const std::string& expression, const std::set<std::string>& pins, const std::string& where) {
  std::set<std::string> used;
  try {
    used = ExpressionCheck(expression).run();
  } catch (const Error& error) {
    throw Error(where + ": " + error.what());
  }
  for (const std::string& name : used) {
    if (!pins.count(name)) throw Error(where + ": " + name + " is not a pin of the cell");
  }
}

void check_cell(const Cell& cell) {
  if (!is_name(cell.name)) throw Error("cell name '" + cell.name + "' is not a Liberty name");
  const std::string where = "cell " + cell.name;
  if (!std::isfinite(cell.area) || cell.area <= 0) throw Error(where + " has no area");
  if (cell.pins.empty()) throw Error(where + " has no pins");

  std::set<std::string> names, inputs;
  for (const Pin& pin : cell.pins) {
    if (!is_identifier(pin.name)) throw Error(where + ": pin name '" + pin.name + "' is not a Liberty name");
    if (!names.insert(pin.name).second) throw Error(where + " has pin " + pin.name + " twice");
    if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout") {
      throw Error(where + " pin " + pin.name + " has direction '" + pin.direction + "'");
    }
    if (pin.direction != "output") inputs.insert(pin.name);
  }

  for (const Pin& pin : cell.pins) {
    const std::string at = where + " pin " + pin.name;
    if (!pin.function.empty()) check_names(pin.function, names, at + " function");
    if (!pin.three_state.empty()) {
      if (pin.direction == "input") throw Error(at + " is an input with three_state");
      check_names(pin.three_state, names, at + " three_state");
    }
    for (const auto& value : {pin.capacitance, pin.rise_capacitance, pin.fall_capacitance, pin.max_capacitance,
                              pin.min_capacitance, pin.max_transition}) {
      if (value && (!std::isfinite(*value) || *value < 0)) throw Error(at + " has a negative or non-finite value");
    }
    for (const TimingArc& arc : pin.timing) {
      const std::string from = at + " arc from " + arc.related_pin;
      std::istringstream related(arc.related_pin);
      std::string name;
      int count = 0;
      while (related >> name) {
        ++count;
        if (!inputs.count(name) || name == pin.name) {
          throw Error(from + ": related_pin " + name + " is not an input of the cell");
        }
      }
      if (count == 0) throw Error(at + " has a timing group with no related_pin");
      if (!arc.timing_sense.empty() && arc.timing_sense != "positive_unate" &&
          arc.timing_sense != "negative_unate" && arc.timing_sense != "non_unate") {
        throw Error(from + " has timing_sense '" + arc.timing_sense + "'");
      }
      if (!arc.timing_type.empty() && !is_identifier(arc.timing_type)) {
        throw Error(from + " has timing_type '" + arc.timing_type + "'");
      }
      if (!arc.when.empty()) check_names(arc.when, inputs, from + " when");
      if (!arc.cell_rise && !arc.cell_fall && !arc.rise_transition && !arc.fall_transition) {
        throw Error(from + " has no tables");
      }
      // OpenSTA warns about a delay table without its transition, and the reverse.
      if (arc.cell_rise.has_value() != arc.rise_transition.has_value()) {
        throw Error(from + " has only one of cell_rise and rise_transition");
      }
      if (arc.cell_fall.has_value() != arc.fall_transition.has_value()) {
        throw Error(from + " has only one of cell_fall and fall_transition");
      }
      for (const auto* table : {&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition}) {
        if (*table) check_table(**table, from);
      }
      // A three-state output's tables are indexed by the total load, which
      // holds the pin's own capacitance of the table's edge.
      if (!pin.three_state.empty()) {
        const std::pair<const std::optional<Table>*, const char*> tables[] = {
            {&arc.cell_rise, "cell_rise"}, {&arc.rise_transition, "rise_transition"},
            {&arc.cell_fall, "cell_fall"}, {&arc.fall_transition, "fall_transition"}};
        for (std::size_t k = 0; k < 4; ++k) {
          if (!*tables[k].first) continue;
          const std::string named = from + " " + tables[k].second;
          external_load((*tables[k].first)->index_2.front(), held_capacitance(pin, k < 2, named), named);
        }
      }
    }
  }
}

// TEXT OUTPUT
class Writer {
 public:
  void line(int depth, const std::string& text) { out_ << std::string(2 * depth, ' ') << text << '\n'; }

  void simple(int depth, const std::string& name, const std::string& value) {
    line(depth, name + " : " + value + ";");
  }

  void table(int depth, const std::string& type, const Table& table) {
    line(depth, type + " (" + shape_name(table) + ") {");
    line(depth + 1, "index_1 (\"" + joined(table.index_1) + "\");");
    line(depth + 1, "index_2 (\"" + joined(table.index_2) + "\");");
    line(depth + 1, "values ( \\");
    for (std::size_t r = 0; r < table.values.size(); ++r) {
      line(depth + 2, "\"" + joined(table.values[r]) + (r + 1 < table.values.size() ? "\", \\" : "\" \\"));
    }
    line(depth + 1, ");");
    line(depth, "}");
  }

  std::string text() const { return out_.str(); }

 private:
  std::ostringstream out_;
};

int direction_rank(const Pin& pin) {
  if (pin.direction == "input") return 0;
  if (pin.direction == "inout") return 1;
  return 2;
}

void write_pin(Writer& out, const Pin& pin) {
  out.line(1, "pin (" + pin.name + ") {");
  out.simple(2, "direction", pin.direction);
  if (!pin.function.empty()) out.simple(2, "function", quoted(pin.function));
  if (!pin.three_state.empty()) out.simple(2, "three_state", quoted(pin.three_state));
  const std::pair<const char*, const std::optional<double>*> values[] = {
      {"capacitance", &pin.capacitance},         {"rise_capacitance", &pin.rise_capacitance},
      {"fall_capacitance", &pin.fall_capacitance}, {"max_transition", &pin.max_transition},
      {"max_capacitance", &pin.max_capacitance}, {"min_capacitance", &pin.min_capacitance}};
  for (const auto& [name, value] : values) {
    if (*value) out.simple(2, name, detail::format_value(**value));
  }

  for (const TimingArc& arc : pin.timing) {
    out.line(2, "timing () {");
    out.simple(3, "related_pin", quoted(arc.related_pin));
    if (!arc.timing_sense.empty()) out.simple(3, "timing_sense", arc.timing_sense);
    if (!arc.timing_type.empty()) out.simple(3, "timing_type", arc.timing_type);
    if (!arc.when.empty()) {
      out.simple(3, "when", quoted(arc.when));
      const std::string condition = sdf_condition(arc.when);
      if (!condition.empty()) out.simple(3, "sdf_cond", quoted(condition));
    }
    if (arc.vmin) out.simple(3, "probearc_vmin", detail::format_value(*arc.vmin));
    if (arc.cell_rise) out.table(3, "cell_rise", *arc.cell_rise);
    if (arc.rise_transition) out.table(3, "rise_transition", *arc.rise_transition);
    if (arc.cell_fall) out.table(3, "cell_fall", *arc.cell_fall);
    if (arc.fall_transition) out.table(3, "fall_transition", *arc.fall_transition);
    out.line(2, "}");
  }
  out.line(1, "}");
}

// LIBRARY ASSEMBLY
struct CellText {
  std::string label, text;
};

std::vector<double> template_axis(const std::vector<double>& header_index, std::size_t size, const char* what) {
  if (header_index.empty()) throw Error(std::string("header has no ") + what + " index");
  if (size == header_index.size()) return header_index;
  if (size == 1) return {header_index.front()};
  const double first = header_index.front(), last = header_index.back();
  if (!(last > first)) throw Error(std::string("header ") + what + " index spans no range");
  std::vector<double> axis;
  for (std::size_t i = 0; i < size; ++i) axis.push_back(first + (last - first) * i / (size - 1));
  return axis;
}

using Shapes = std::set<std::pair<std::size_t, std::size_t>>;   // rows, columns

void collect_shapes(const Group& group, const std::string& label, Shapes& shapes) {
  for (const Group& child : group.groups) collect_shapes(child, label, shapes);
  bool has_values = false;
  for (const Attribute& attribute : group.attributes) has_values = has_values || attribute.name == "values";
  if (!has_values) return;

  std::size_t sizes[2] = {0, 0};
  for (int k = 0; k < 2; ++k) {
    const std::string key = "index_" + std::to_string(k + 1);
    const Attribute* index = detail::find_attribute(group, key, label);
    if (!index || index->values.size() != 1) {
      throw Error(label, group.line, group.type + " must carry its own " + key);
    }
    sizes[k] = detail::number_list(index->values[0], label, index->line, key).size();
  }
  const std::string expected = "delay_template_" + std::to_string(sizes[0]) + "x" + std::to_string(sizes[1]);
  if (group.names.size() != 1 || group.names[0] != expected) {
    throw Error(label, group.line, group.type + " must use template " + expected);
  }
  shapes.insert({sizes[0], sizes[1]});
}

void check_units(const Header& header) {
  const std::pair<const std::string*, const char*> units[] = {
      {&header.time_unit, "s"}, {&header.voltage_unit, "V"}, {&header.current_unit, "A"},
      {&header.pulling_resistance_unit, "ohm"}, {&header.leakage_power_unit, "W"}};
  for (const auto& [text, base] : units) {
    if (!detail::unit_scale(*text, base)) throw Error("header unit '" + *text + "' is not a unit of " + base);
  }
  const std::string& load = header.capacitive_load_unit_text;
  const auto comma = load.find(',');
  if (comma == std::string::npos || !detail::capacitance_scale({load.substr(0, comma), load.substr(comma + 1)})) {
    throw Error("header capacitive_load_unit '" + load + "' is not 'number,ff' or 'number,pf'");
  }
  if (!is_name(header.operating_conditions_name)) throw Error("header has no operating_conditions name");
  if (header.delay_model != "table_lookup") throw Error("header delay_model is '" + header.delay_model + "'");
}

std::string assemble(const Header& header, const std::string& library_name, const std::vector<CellText>& cells) {
  if (!is_name(library_name)) throw Error("library name '" + library_name + "' is not a Liberty name");
  check_units(header);

  Shapes shapes;
  std::set<std::string> names;
  for (const CellText& cell : cells) {
    const Group root = parse(cell.text, cell.label);
    if (root.type != "cell" || root.names.size() != 1) {
      throw Error(cell.label, root.line, "expected one cell group, found " + root.type);
    }
    if (!names.insert(root.names[0]).second) {
      throw Error(cell.label, root.line, "cell " + root.names[0] + " is given twice");
    }
    collect_shapes(root, cell.label, shapes);
  }

  Writer out;
  const auto exact = detail::format_exact;
  out.line(0, "library (" + library_name + ") {");
  out.simple(1, "delay_model", header.delay_model);
  out.simple(1, "time_unit", quoted(header.time_unit));
  out.simple(1, "voltage_unit", quoted(header.voltage_unit));
  out.simple(1, "current_unit", quoted(header.current_unit));
  out.simple(1, "pulling_resistance_unit", quoted(header.pulling_resistance_unit));
  out.simple(1, "leakage_power_unit", quoted(header.leakage_power_unit));
  out.line(1, "capacitive_load_unit (" + header.capacitive_load_unit_text + ");");
  bool vmin = false;
  for (const CellText& cell : cells) vmin = vmin || cell.text.find("probearc_vmin") != std::string::npos;
  if (vmin) out.line(1, "define (probearc_vmin, timing, float);");

  // THRESHOLDS
  out.simple(1, "input_threshold_pct_rise", exact(header.input_threshold_pct_rise));
  out.simple(1, "input_threshold_pct_fall", exact(header.input_threshold_pct_fall));
  out.simple(1, "output_threshold_pct_rise", exact(header.output_threshold_pct_rise));
  out.simple(1, "output_threshold_pct_fall", exact(header.output_threshold_pct_fall));
  out.simple(1, "slew_lower_threshold_pct_rise", exact(header.slew_lower_threshold_pct_rise));
  out.simple(1, "slew_lower_threshold_pct_fall", exact(header.slew_lower_threshold_pct_fall));
  out.simple(1, "slew_upper_threshold_pct_rise", exact(header.slew_upper_threshold_pct_rise));
  out.simple(1, "slew_upper_threshold_pct_fall", exact(header.slew_upper_threshold_pct_fall));
  out.simple(1, "slew_derate_from_library", exact(header.slew_derate_from_library));

  // CONDITIONS
  out.simple(1, "nom_process", exact(header.nom_process));
  out.simple(1, "nom_voltage", exact(header.nom_voltage));
  out.simple(1, "nom_temperature", exact(header.nom_temperature));
  out.simple(1, "default_max_transition", exact(header.default_max_transition));
  out.line(1, "operating_conditions (" + header.operating_conditions_name + ") {");
  out.simple(2, "process", exact(header.oc_process));
  out.simple(2, "voltage", exact(header.oc_voltage));
  out.simple(2, "temperature", exact(header.oc_temperature));
  out.line(1, "}");
  out.simple(1, "default_operating_conditions", header.operating_conditions_name);

  // TEMPLATES
  out.line(1, "lu_table_template (delay_template) {");
  out.simple(2, "variable_1", "input_net_transition");
  out.simple(2, "variable_2", "total_output_net_capacitance");
  out.line(2, "index_1 (\"" + exact_list(header.slew_index) + "\");");
  out.line(2, "index_2 (\"" + exact_list(header.load_index) + "\");");
  out.line(1, "}");
  for (const auto& [rows, columns] : shapes) {
    out.line(1, "lu_table_template (delay_template_" + std::to_string(rows) + "x" + std::to_string(columns) + ") {");
    out.simple(2, "variable_1", "input_net_transition");
    out.simple(2, "variable_2", "total_output_net_capacitance");
    out.line(2, "index_1 (\"" + joined(template_axis(header.slew_index, rows, "slew")) + "\");");
    out.line(2, "index_2 (\"" + joined(template_axis(header.load_index, columns, "load")) + "\");");
    out.line(1, "}");
  }

  // DRIVER WAVEFORM
  if (!header.driver_waveform_time.empty()) {
    if (header.driver_waveform_time.size() != header.driver_waveform_share.size())
      throw Error("the driver waveform has " + std::to_string(header.driver_waveform_time.size()) + " times and " +
                  std::to_string(header.driver_waveform_share.size()) + " shares");
    const double span = header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise;
    out.line(1, "lu_table_template (driver_waveform_template) {");
    out.simple(2, "variable_1", "input_net_transition");
    out.simple(2, "variable_2", "normalized_voltage");
    out.line(2, "index_1 (\"" + exact_list(header.slew_index) + "\");");
    out.line(2, "index_2 (\"" + exact_list(header.driver_waveform_share) + "\");");
    out.line(1, "}");
    out.line(1, "normalized_driver_waveform (driver_waveform_template) {");
    out.line(2, "index_1 (\"" + exact_list(header.slew_index) + "\");");
    out.line(2, "index_2 (\"" + exact_list(header.driver_waveform_share) + "\");");
    out.line(2, "values ( \\");
    for (std::size_t row = 0; row < header.slew_index.size(); ++row) {
      const double ramp = header.slew_index[row] * header.slew_derate_from_library * 100 / span;
      std::vector<double> times;
      for (double t : header.driver_waveform_time) times.push_back(ramp * t);
      out.line(3, "\"" + joined(times) + "\"" + (row + 1 < header.slew_index.size() ? ", \\" : " \\"));
    }
    out.line(2, ");");
    out.line(1, "}");
  }

  // CELLS
  std::string text = out.text();
  for (const CellText& cell : cells) {
    std::istringstream lines(cell.text);
    std::string line;
    while (std::getline(lines, line)) text += line.empty() ? "\n" : "  " + line + "\n";
  }
  return text + "}\n";
}

}  // namespace

std::string write_cell(const Cell& cell) {
  check_cell(cell);
  std::vector<const Pin*> pins;
  for (const Pin& pin : cell.pins) pins.push_back(&pin);
  std::stable_sort(pins.begin(), pins.end(),
                   [](const Pin* a, const Pin* b) { return direction_rank(*a) < direction_rank(*b); });

  Writer out;
  out.line(0, "cell (" + cell.name + ") {");
  out.simple(1, "area", detail::format_value(cell.area));
  for (const Pin* pin : pins) write_pin(out, *pin);
  out.line(0, "}");
  return out.text();
}

std::string write_library(const Header& header, const std::string& library_name,
                          const std::vector<std::string>& cell_texts) {
  std::vector<CellText> cells;
  for (std::size_t i = 0; i < cell_texts.size(); ++i) {
    cells.push_back({"cell text " + std::to_string(i + 1), cell_texts[i]});
  }
  return assemble(header, library_name, cells);
}

std::string merge_cell_files(const Header& header, const std::string& library_name,
                             const std::vector<std::string>& cell_file_paths) {
  std::vector<CellText> cells;
  for (const std::string& path : cell_file_paths) cells.push_back({path, detail::read_text(path)});
  return assemble(header, library_name, cells);
}

}  // namespace probearc::liberty
