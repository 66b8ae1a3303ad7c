#include <map>

#include "common/error.hpp"
#include "liberty/liberty.hpp"
#include "liberty/text.hpp"

namespace probearc::liberty {

namespace {

class CellReader {
 public:
  CellReader(const Group& library, const std::string& file) : file_(file) {
    for (const Group* group : detail::find_groups(library, "lu_table_template")) {
      if (group->names.size() == 1) templates_[group->names[0]] = group;
    }
  }

  Cell cell(const Group& group) const {
    if (group.names.size() != 1) throw Error(file_, group.line, "cell group must have one name");
    Cell cell;
    cell.name = group.names[0];
    const auto area = number(group, "area");
    if (!area) throw Error(file_, group.line, "cell " + cell.name + " has no area");
    cell.area = *area;

    for (const Group& child : group.groups) {
      if (child.type == "bus" || child.type == "bundle") {
        throw Error(file_, child.line, child.type + " groups are not read (cell " + cell.name + ")");
      }
      if (child.type != "pin") continue;
      if (child.names.empty()) throw Error(file_, child.line, "pin group has no name");
      for (const std::string& name : child.names) cell.pins.push_back(pin(child, name));
    }
    return cell;
  }

 private:
  const Attribute* simple(const Group& group, const std::string& name) const {
    const Attribute* attribute = detail::find_attribute(group, name, file_);
    if (attribute && (attribute->complex || attribute->values.size() != 1)) {
      throw Error(file_, attribute->line, name + " must be a simple attribute");
    }
    return attribute;
  }

  std::string text(const Group& group, const std::string& name) const {
    const Attribute* attribute = simple(group, name);
    return attribute ? attribute->values[0] : std::string();
  }

  std::optional<double> number(const Group& group, const std::string& name) const {
    const Attribute* attribute = simple(group, name);
    if (!attribute) return std::nullopt;
    double value = 0;
    if (!detail::to_number(attribute->values[0], value)) {
      throw Error(file_, attribute->line, name + ": '" + attribute->values[0] + "' is not a number");
    }
    return value;
  }

  Pin pin(const Group& group, const std::string& name) const {
    Pin pin;
    pin.name = name;
    pin.direction = text(group, "direction");
    if (pin.direction.empty()) throw Error(file_, group.line, "pin " + name + " has no direction");
    pin.function = text(group, "function");
    pin.three_state = text(group, "three_state");
    pin.capacitance = number(group, "capacitance");
    pin.rise_capacitance = number(group, "rise_capacitance");
    pin.fall_capacitance = number(group, "fall_capacitance");
    pin.max_capacitance = number(group, "max_capacitance");
    pin.min_capacitance = number(group, "min_capacitance");
    pin.max_transition = number(group, "max_transition");
    for (const Group* timing : detail::find_groups(group, "timing")) pin.timing.push_back(arc(*timing));
    return pin;
  }

  TimingArc arc(const Group& group) const {
    TimingArc arc;
    arc.related_pin = text(group, "related_pin");
    if (arc.related_pin.empty()) throw Error(file_, group.line, "timing group has no related_pin");
    arc.timing_type = text(group, "timing_type");
    arc.timing_sense = text(group, "timing_sense");
    arc.when = text(group, "when");
    arc.vmin = number(group, "probearc_vmin");
    arc.cell_rise = table(group, "cell_rise");
    arc.cell_fall = table(group, "cell_fall");
    arc.rise_transition = table(group, "rise_transition");
    arc.fall_transition = table(group, "fall_transition");
    return arc;
  }

  std::string variable(const Group& layout, const std::string& name) const {
    const Attribute* attribute = detail::find_attribute(layout, name, file_);
    return attribute && attribute->values.size() == 1 ? attribute->values[0] : std::string();
  }

  std::vector<double> index(const Group& table, const Group* layout, int k) const {
    const std::string key = "index_" + std::to_string(k);
    const Attribute* own = detail::find_attribute(table, key, file_);
    const Attribute* found = own ? own : detail::find_attribute(*layout, key, file_);
    if (!found) {
      throw Error(file_, table.line, table.type + " has no " + key + " and neither has its template " + table.names[0]);
    }
    if (!found->complex || found->values.size() != 1) throw Error(file_, found->line, key + " must be one quoted list");
    auto values = detail::number_list(found->values[0], file_, found->line, key);
    detail::check_increasing(values, file_, found->line, key);
    return values;
  }

  std::optional<Table> table(const Group& timing, const std::string& type) const {
    const auto found = detail::find_groups(timing, type);
    if (found.empty()) return std::nullopt;
    if (found.size() > 1) throw Error(file_, found[1]->line, "timing group has " + type + " twice");
    const Group& group = *found[0];
    if (group.names.size() != 1) throw Error(file_, group.line, type + " must name one template");

    const auto layout = templates_.find(group.names[0]);
    if (layout == templates_.end()) {
      throw Error(file_, group.line, type + " uses template " + group.names[0] + ", which is not defined");
    }
    if (variable(*layout->second, "variable_1") != "input_net_transition" ||
        variable(*layout->second, "variable_2") != "total_output_net_capacitance" ||
        detail::find_attribute(*layout->second, "variable_3", file_)) {
      throw Error(file_, group.line, type + " template " + group.names[0] +
                                         " is not input_net_transition by total_output_net_capacitance");
    }

    Table table;
    table.template_name = group.names[0];
    table.index_1 = index(group, layout->second, 1);
    table.index_2 = index(group, layout->second, 2);
    const Attribute* values = detail::find_attribute(group, "values", file_);
    if (!values || !values->complex) throw Error(file_, group.line, type + " has no values");
    if (values->values.size() != table.index_1.size()) {
      throw Error(file_, values->line, type + " has " + detail::counted(values->values.size(), "row") +
                                           " but index_1 has " + detail::counted(table.index_1.size(), "point"));
    }
    for (std::size_t r = 0; r < values->values.size(); ++r) {
      auto row = detail::number_list(values->values[r], file_, values->value_lines[r], "values");
      if (row.size() != table.index_2.size()) {
        throw Error(file_, values->value_lines[r], type + " row " + std::to_string(r + 1) + " has " +
                                                       detail::counted(row.size(), "value") + " but index_2 has " +
                                                       detail::counted(table.index_2.size(), "point"));
      }
      table.values.push_back(std::move(row));
    }
    return table;
  }

  const std::string& file_;
  std::map<std::string, const Group*> templates_;
};

}  // namespace

Header read_header(const std::string& path) {
  return detail::header_from_tree(parse_file(path), path);
}

Library read_library(const std::string& path) {
  const Group root = parse_file(path);
  Library library;
  library.header = detail::header_from_tree(root, path);
  if (root.names.size() != 1) throw Error(path, root.line, "library group must have one name");
  library.name = root.names[0];

  const CellReader reader(root, path);
  for (const Group* group : detail::find_groups(root, "cell")) {
    library.cells.push_back(reader.cell(*group));
  }
  return library;
}

const Cell& find_cell(const Library& library, const std::string& name) {
  for (const Cell& cell : library.cells) {
    if (cell.name == name) return cell;
  }
  throw Error("cell " + name + " is not in library " + library.name + " (" + library.header.source_file + ")");
}

}  // namespace probearc::liberty
