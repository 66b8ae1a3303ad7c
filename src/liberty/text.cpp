#include "liberty/text.hpp"

#include <array>
#include <charconv>
#include <cmath>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace probearc::liberty::detail {

namespace {

std::string trim(const std::string& text) {
  const auto first = text.find_first_not_of(" \t\r\n");
  if (first == std::string::npos) return "";
  const auto last = text.find_last_not_of(" \t\r\n");
  return text.substr(first, last - first + 1);
}

std::string lower(std::string text) {
  for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return text;
}

std::string to_text(double value, int precision) {
  std::array<char, 64> buffer{};
  const auto result = precision > 0
                          ? std::to_chars(buffer.data(), buffer.data() + buffer.size(), value,
                                          std::chars_format::general, precision)
                          : std::to_chars(buffer.data(), buffer.data() + buffer.size(), value);
  std::string text(buffer.data(), result.ptr);
  if (text == "-0") text = "0";
  return text;
}

}  // namespace

// NUMBERS
bool to_number(const std::string& text, double& value) {
  const char* first = text.data();
  const char* last = text.data() + text.size();
  if (first != last && *first == '+') ++first;
  if (first == last || *first == '+' || (*first == '-' && first != text.data())) return false;
  const auto result = std::from_chars(first, last, value);
  return result.ec == std::errc() && result.ptr == last && std::isfinite(value);
}

std::vector<double> number_list(const std::string& text, const std::string& file, int line,
                                const std::string& what) {
  std::vector<double> numbers;
  std::size_t start = 0;
  for (;;) {
    const std::size_t comma = text.find(',', start);
    const std::size_t length = comma == std::string::npos ? std::string::npos : comma - start;
    const std::string field = trim(text.substr(start, length));
    double value = 0;
    if (!to_number(field, value)) throw Error(file, line, what + ": '" + field + "' is not a number");
    numbers.push_back(value);
    if (comma == std::string::npos) break;
    start = comma + 1;
  }
  return numbers;
}

void check_increasing(const std::vector<double>& index, const std::string& file, int line,
                      const std::string& what) {
  for (std::size_t i = 1; i < index.size(); ++i) {
    if (!(index[i] > index[i - 1])) throw Error(file, line, what + " is not strictly increasing");
  }
}

std::string format_value(double value) {
  if (!std::isfinite(value)) throw Error("Liberty value is not finite");
  return to_text(value, 7);
}

std::string format_exact(double value) {
  if (!std::isfinite(value)) throw Error("Liberty value is not finite");
  return to_text(value, 0);
}

std::string counted(std::size_t count, const std::string& noun) {
  return std::to_string(count) + " " + noun + (count == 1 ? "" : "s");
}

// TREE LOOKUP
const Attribute* find_attribute(const Group& group, const std::string& name, const std::string& file) {
  const Attribute* found = nullptr;
  for (const Attribute& attribute : group.attributes) {
    if (attribute.name != name) continue;
    if (found) throw Error(file, attribute.line, name + " is given twice in " + group.type);
    found = &attribute;
  }
  return found;
}

std::vector<const Group*> find_groups(const Group& group, const std::string& type) {
  std::vector<const Group*> found;
  for (const Group& child : group.groups) {
    if (child.type == type) found.push_back(&child);
  }
  return found;
}

// UNITS
std::optional<double> unit_scale(const std::string& text, const std::string& base) {
  static const std::pair<const char*, double> prefixes[] = {
      {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"", 1.0}, {"k", 1e3}, {"M", 1e6}};
  std::size_t digits = 0;
  while (digits < text.size() && std::isdigit(static_cast<unsigned char>(text[digits]))) ++digits;
  const std::string multiplier = text.substr(0, digits);
  if (multiplier != "1" && multiplier != "10" && multiplier != "100") return std::nullopt;

  const std::string rest = text.substr(digits);
  if (rest.size() < base.size() || lower(rest.substr(rest.size() - base.size())) != lower(base)) return std::nullopt;
  const std::string prefix = rest.substr(0, rest.size() - base.size());
  for (const auto& [name, scale] : prefixes) {
    if (prefix == name) return std::stod(multiplier) * scale;
  }
  return std::nullopt;
}

std::optional<double> capacitance_scale(const std::vector<std::string>& values) {
  double multiplier = 0;
  if (values.size() != 2 || !to_number(values[0], multiplier) || multiplier <= 0) return std::nullopt;
  const std::string unit = lower(trim(values[1]));
  if (unit == "pf") return multiplier * 1e-12;
  if (unit == "ff") return multiplier * 1e-15;
  return std::nullopt;
}

// HEADER
namespace {

class HeaderReader {
 public:
  HeaderReader(const Group& library, const std::string& file) : library_(library), file_(file) {}

  const Attribute& simple(const Group& group, const std::string& name) const {
    const Attribute* attribute = lookup(group, name);
    if (!attribute) throw Error(file_, group.line, describe(group) + " has no " + name);
    if (attribute->complex || attribute->values.size() != 1) {
      throw Error(file_, attribute->line, name + " must be a simple attribute");
    }
    return *attribute;
  }

  std::string text(const std::string& name) const { return simple(library_, name).values[0]; }

  double number(const Group& group, const std::string& name) const {
    const Attribute& attribute = simple(group, name);
    double value = 0;
    if (!to_number(attribute.values[0], value)) {
      throw Error(file_, attribute.line, name + ": '" + attribute.values[0] + "' is not a number");
    }
    return value;
  }

  double number(const std::string& name) const { return number(library_, name); }

  double percent(const std::string& name) const {
    const double value = number(name);
    if (value < 0 || value > 100) {
      throw Error(file_, simple(library_, name).line, name + " is outside 0 to 100");
    }
    return value;
  }

  double positive(const std::string& name) const {
    const double value = number(name);
    if (value <= 0) throw Error(file_, simple(library_, name).line, name + " must be above zero");
    return value;
  }

  double unit(const std::string& name, const std::string& base) const {
    const Attribute& attribute = simple(library_, name);
    const auto scale = unit_scale(attribute.values[0], base);
    if (!scale) fail(attribute.line, name + ": '" + attribute.values[0] + "' is not a unit of " + base);
    return *scale;
  }

  const Attribute* lookup(const Group& group, const std::string& name) const {
    return find_attribute(group, name, file_);
  }

  std::string describe(const Group& group) const {
    return group.names.empty() ? group.type : group.type + " (" + group.names[0] + ")";
  }

  [[noreturn]] void fail(int line, const std::string& message) const { throw Error(file_, line, message); }

  const Group& library_;
  const std::string& file_;
};

}  // namespace

Header header_from_tree(const Group& library, const std::string& file) {
  if (library.type != "library") {
    throw Error(file, library.line, "top-level group is " + library.type + ", not library");
  }
  const HeaderReader read(library, file);
  Header header;
  header.source_file = file;

  // UNITS
  header.time_unit = read.text("time_unit");
  header.time_unit_seconds = read.unit("time_unit", "s");
  header.voltage_unit = read.text("voltage_unit");
  read.unit("voltage_unit", "V");
  header.current_unit = read.text("current_unit");
  read.unit("current_unit", "A");
  header.pulling_resistance_unit = read.text("pulling_resistance_unit");
  read.unit("pulling_resistance_unit", "ohm");
  header.leakage_power_unit = read.text("leakage_power_unit");
  read.unit("leakage_power_unit", "W");

  const Attribute* load_unit = read.lookup(library, "capacitive_load_unit");
  if (!load_unit) read.fail(library.line, "library has no capacitive_load_unit");
  if (!load_unit->complex) read.fail(load_unit->line, "capacitive_load_unit must be (number, ff or pf)");
  const auto farads = capacitance_scale(load_unit->values);
  if (!farads) read.fail(load_unit->line, "capacitive_load_unit must be (number, ff or pf)");
  header.capacitance_unit_farads = *farads;
  header.capacitive_load_unit_text = load_unit->values[0] + "," + load_unit->values[1];

  // THRESHOLDS
  header.input_threshold_pct_rise = read.percent("input_threshold_pct_rise");
  header.input_threshold_pct_fall = read.percent("input_threshold_pct_fall");
  header.output_threshold_pct_rise = read.percent("output_threshold_pct_rise");
  header.output_threshold_pct_fall = read.percent("output_threshold_pct_fall");
  header.slew_lower_threshold_pct_rise = read.percent("slew_lower_threshold_pct_rise");
  header.slew_lower_threshold_pct_fall = read.percent("slew_lower_threshold_pct_fall");
  header.slew_upper_threshold_pct_rise = read.percent("slew_upper_threshold_pct_rise");
  header.slew_upper_threshold_pct_fall = read.percent("slew_upper_threshold_pct_fall");
  if (header.slew_lower_threshold_pct_rise >= header.slew_upper_threshold_pct_rise) {
    read.fail(read.simple(library, "slew_upper_threshold_pct_rise").line,
              "slew_upper_threshold_pct_rise is not above slew_lower_threshold_pct_rise");
  }
  if (header.slew_lower_threshold_pct_fall >= header.slew_upper_threshold_pct_fall) {
    read.fail(read.simple(library, "slew_upper_threshold_pct_fall").line,
              "slew_upper_threshold_pct_fall is not above slew_lower_threshold_pct_fall");
  }
  header.slew_derate_from_library = read.positive("slew_derate_from_library");
  if (header.slew_derate_from_library > 1) {
    read.fail(read.simple(library, "slew_derate_from_library").line, "slew_derate_from_library is above 1");
  }

  // NOMINAL AND OPERATING CONDITIONS
  header.nom_process = read.number("nom_process");
  header.nom_voltage = read.positive("nom_voltage");
  header.nom_temperature = read.number("nom_temperature");

  const auto conditions = find_groups(library, "operating_conditions");
  const Group* chosen = nullptr;
  const Attribute* named = read.lookup(library, "default_operating_conditions");
  if (named) {
    const std::string& wanted = read.simple(library, "default_operating_conditions").values[0];
    for (const Group* group : conditions) {
      if (!group->names.empty() && group->names[0] == wanted) chosen = group;
    }
    if (!chosen) {
      read.fail(named->line, "default_operating_conditions names " + wanted +
                                 ", but no operating_conditions group has that name");
    }
  } else if (conditions.size() == 1) {
    chosen = conditions[0];
  } else {
    read.fail(library.line, "library has " + std::to_string(conditions.size()) +
                                " operating_conditions groups and no default_operating_conditions");
  }
  if (chosen->names.size() != 1) read.fail(chosen->line, "operating_conditions must have one name");
  header.operating_conditions_name = chosen->names[0];
  header.oc_process = read.number(*chosen, "process");
  header.oc_voltage = read.number(*chosen, "voltage");
  header.oc_temperature = read.number(*chosen, "temperature");
  if (header.oc_voltage <= 0) {
    read.fail(read.simple(*chosen, "voltage").line, "operating_conditions voltage must be above zero");
  }

  // DELAY MODEL
  header.delay_model = read.text("delay_model");
  if (header.delay_model != "table_lookup") {
    read.fail(read.simple(library, "delay_model").line, "delay_model is " + header.delay_model + ", not table_lookup");
  }
  header.default_max_transition = read.positive("default_max_transition");

  // DELAY TEMPLATE
  std::vector<const Group*> delay_templates;
  for (const Group* group : find_groups(library, "lu_table_template")) {
    const Attribute* variable = read.lookup(*group, "variable_1");
    if (variable && !variable->values.empty() && variable->values[0] == "input_net_transition") {
      delay_templates.push_back(group);
    }
  }
  // A library that we wrote has one template per table shape, and the one
  // named delay_template holds the index of the header it was written from.
  const Group* chosen_template = delay_templates.size() == 1 ? delay_templates[0] : nullptr;
  for (const Group* group : delay_templates) {
    if (delay_templates.size() > 1 && group->names.size() == 1 && group->names[0] == "delay_template") {
      chosen_template = group;
    }
  }
  if (!chosen_template) {
    read.fail(library.line, "library has " + std::to_string(delay_templates.size()) +
                                " lu_table_template groups with variable_1 input_net_transition, and none is"
                                " delay_template");
  }
  const Group& delay = *chosen_template;
  const Attribute& variable_2 = read.simple(delay, "variable_2");
  if (variable_2.values[0] != "total_output_net_capacitance") {
    read.fail(variable_2.line, "variable_2 of the delay template is " + variable_2.values[0] +
                                   ", not total_output_net_capacitance");
  }
  for (int k = 1; k <= 2; ++k) {
    const std::string key = "index_" + std::to_string(k);
    const Attribute* index = read.lookup(delay, key);
    if (!index) read.fail(delay.line, read.describe(delay) + " has no " + key);
    if (!index->complex || index->values.size() != 1) read.fail(index->line, key + " must be one quoted list");
    std::vector<double> values = number_list(index->values[0], file, index->line, key);
    check_increasing(values, file, index->line, key);
    (k == 1 ? header.slew_index : header.load_index) = std::move(values);
  }

  // DRIVER WAVEFORM
  // Every row must be one shape, scaled so that its slew lies between the
  // slew thresholds, and the shape is kept in units of a rail-to-rail ramp.
  const auto waveforms = find_groups(library, "normalized_driver_waveform");
  if (waveforms.size() > 1) read.fail(waveforms[1]->line, "library has more than one normalized_driver_waveform");
  if (waveforms.size() == 1) {
    const Group& group = *waveforms[0];
    std::vector<double> axes[2];
    for (int k = 1; k <= 2; ++k) {
      const std::string key = "index_" + std::to_string(k);
      const Attribute* index = read.lookup(group, key);
      if (!index) read.fail(group.line, "normalized_driver_waveform has no " + key);
      if (!index->complex || index->values.size() != 1) read.fail(index->line, key + " must be one quoted list");
      axes[k - 1] = number_list(index->values[0], file, index->line, key);
      check_increasing(axes[k - 1], file, index->line, key);
    }
    const Attribute* values = read.lookup(group, "values");
    if (!values || !values->complex || values->values.size() != axes[0].size())
      read.fail(group.line, "normalized_driver_waveform needs one row of values per slew of index_1");
    const double span = header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise;
    for (std::size_t row = 0; row < axes[0].size(); ++row) {
      const auto times = number_list(values->values[row], file, values->value_lines[row], "values");
      if (times.size() != axes[1].size()) read.fail(values->value_lines[row], "a row of normalized_driver_waveform does not match index_2");
      const double ramp = axes[0][row] * header.slew_derate_from_library * 100 / span;
      std::vector<double> shape;
      for (double time : times) shape.push_back(time / ramp);
      if (row == 0) {
        header.driver_waveform_time = shape;
        continue;
      }
      for (std::size_t k = 0; k < shape.size(); ++k)
        if (std::fabs(shape[k] - header.driver_waveform_time[k]) > 1e-5 * std::max(1.0, shape.back()))
          read.fail(values->value_lines[row], "the rows of normalized_driver_waveform are not one shape");
    }
    header.driver_waveform_share = axes[1];
  }
  return header;
}

std::string read_text(const std::string& path) {
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw Error("cannot read Liberty file " + path);
  std::ostringstream text;
  text << stream.rdbuf();
  if (stream.bad()) throw Error("cannot read Liberty file " + path);
  return text.str();
}

}  // namespace probearc::liberty::detail
