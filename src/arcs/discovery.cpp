#include "arcs/discovery.hpp"

#include <algorithm>
#include <set>
#include <sstream>
#include <tuple>

#include "common/error.hpp"
#include "logic/cover.hpp"

namespace probearc::arcs {

namespace {

const std::vector<std::string> timing_types{"combinational", "three_state_disable",
                                            "three_state_enable"};
const std::vector<std::string> timing_senses{"positive_unate", "negative_unate", "non_unate"};

bool driven(char level) { return level == '0' || level == '1'; }

// Full input vector from a side state and the related pin
std::uint32_t with_pin(std::uint32_t side, std::size_t pin, bool value) {
  const std::uint32_t low = side & ((1u << pin) - 1);
  const std::uint32_t high = (side >> pin) << (pin + 1);
  return high | low | (value ? 1u << pin : 0u);
}

struct Sensitised {
  std::uint32_t side;
  bool positive;  // the event happens as the related pin rises
  char before;
  char after;
};

std::string vector_text(const std::vector<std::string>& names, std::uint32_t row) {
  std::string text;
  for (std::size_t i = 0; i < names.size(); ++i) {
    text += (i ? " " : "") + names[i] + "=" + ((row >> i & 1u) ? "1" : "0");
  }
  return text;
}

Arc make_arc(const std::string& pin, const std::string& output, const std::string& type,
             const std::vector<std::string>& side_names, const std::vector<Sensitised>& states,
             const logic::Cube* cube) {
  Arc arc;
  arc.related_pin = pin;
  arc.output = output;
  arc.timing_type = type;
  bool rises = false;
  bool falls = false;
  for (const auto& state : states) {
    if (cube && !logic::contains(*cube, state.side)) continue;
    SideState side;
    for (std::size_t i = 0; i < side_names.size(); ++i) {
      side.values[side_names[i]] = state.side >> i & 1u;
    }
    arc.states.push_back(side);
    arc.on_rise.emplace_back(state.before, state.after);
    (state.positive ? rises : falls) = true;
  }
  arc.timing_sense = rises && falls ? "non_unate" : rises ? "positive_unate" : "negative_unate";
  if (cube) arc.when = logic::cube_to_liberty(*cube, side_names);
  return arc;
}

// One unconditional arc, and one arc per when cube unless a single cube holds
// every state, because that arc would repeat the unconditional table.
void add_arcs(std::vector<Arc>& arcs, const std::string& pin, const std::string& output,
              const std::string& type, const std::vector<std::string>& side_names,
              const std::vector<Sensitised>& states) {
  if (states.empty()) return;
  arcs.push_back(make_arc(pin, output, type, side_names, states, nullptr));

  const int n = static_cast<int>(side_names.size());
  logic::Cover cubes;
  for (bool positive : {true, false}) {
    std::vector<std::uint32_t> sides;
    for (const auto& state : states) {
      if (state.positive == positive) sides.push_back(state.side);
    }
    for (auto& cube : logic::disjoint_cover(n, sides)) cubes.push_back(std::move(cube));
  }
  if (cubes.size() < 2) return;
  for (const auto& cube : cubes) {
    arcs.push_back(make_arc(pin, output, type, side_names, states, &cube));
  }
}

// FIELD ACCESS
const nlohmann::json& field(const nlohmann::json& object, const std::string& name,
                            const std::string& where) {
  if (!object.is_object()) throw Error("discovery JSON: " + where + " is not an object");
  const auto it = object.find(name);
  if (it == object.end()) throw Error("discovery JSON: " + where + " has no field " + name);
  return *it;
}

std::string text_field(const nlohmann::json& object, const std::string& name,
                       const std::string& where) {
  const auto& value = field(object, name, where);
  if (!value.is_string()) throw Error("discovery JSON: " + where + "." + name + " is not text");
  return value.get<std::string>();
}

const nlohmann::json& array_field(const nlohmann::json& object, const std::string& name,
                                  const std::string& where) {
  const auto& value = field(object, name, where);
  if (!value.is_array()) throw Error("discovery JSON: " + where + "." + name + " is not a list");
  return value;
}

std::vector<std::string> text_list(const nlohmann::json& object, const std::string& name,
                                   const std::string& where) {
  std::vector<std::string> list;
  for (const auto& item : array_field(object, name, where)) {
    if (!item.is_string()) {
      throw Error("discovery JSON: " + where + "." + name + " holds an entry that is not text");
    }
    list.push_back(item.get<std::string>());
  }
  return list;
}

bool contains(const std::vector<std::string>& list, const std::string& item) {
  return std::find(list.begin(), list.end(), item) != list.end();
}

}  // namespace

// EDGES
std::vector<StateEdge> state_edges(const Arc& arc, std::size_t state) {
  const auto [low, high] = arc.on_rise.at(state);
  const std::string where = "arc " + arc.related_pin + " to " + arc.output + " (" + arc.timing_type + ") state " +
                            std::to_string(state) + " goes " + std::string{low, high} + " as its pin rises";
  if (arc.timing_type == "combinational") {
    if (!driven(low) || !driven(high) || low == high) throw Error(where + ", which is not a toggle");
    return {{true, high == '1'}, {false, low == '1'}};
  }
  if (arc.timing_type == "three_state_enable") {
    if (low == 'Z' && driven(high)) return {{true, high == '1'}};
    if (driven(low) && high == 'Z') return {{false, low == '1'}};
    throw Error(where + ", which enables no driver");
  }
  if (arc.timing_type == "three_state_disable") {
    if (driven(low) && high == 'Z') return {{true, low == '0'}};
    if (low == 'Z' && driven(high)) return {{false, high == '0'}};
    throw Error(where + ", which disables no driver");
  }
  throw Error(where + ": unknown timing_type");
}

// DISCOVERY
Discovery discover(const netlist::Cell& cell) { return discover(switchlevel::Model(cell)); }

Discovery discover(const switchlevel::Model& model) {
  if (model.outputs().empty()) {
    throw Refusal(model.cell().file, model.cell().line,
                  "cell " + model.cell_name() + " has no output, so there is no logic to characterise");
  }

  Discovery result;
  result.cell = model.cell_name();
  result.inputs = model.inputs();
  const int n = static_cast<int>(result.inputs.size());
  if (n > logic::max_variables) {
    throw Error("arcs: cell " + result.cell + " has " + std::to_string(n) +
                " inputs, the limit is " + std::to_string(logic::max_variables));
  }

  for (const auto& output : model.outputs()) {
    const logic::TruthTable table = model.truth_table(output);

    // FUNCTION AND THREE_STATE
    // X vectors are taken as don't cares so that the rest can still be
    // reported. The problem entry keeps the cell out of the library.
    const auto fights = table.rows_at('X');
    for (std::uint32_t row : fights) {
      result.problems.push_back(result.cell + ": output " + output + " is X (fight) at " +
                                vector_text(result.inputs, row));
    }
    const auto floating = table.rows_at('Z');
    std::vector<std::uint32_t> dontcare(floating);
    dontcare.insert(dontcare.end(), fights.begin(), fights.end());

    Output entry;
    entry.name = output;
    entry.function =
        logic::to_liberty(logic::minimise(n, table.rows_at('1'), dontcare), result.inputs);
    if (!floating.empty()) {
      entry.three_state = logic::to_liberty(logic::minimise(n, floating, fights), result.inputs);
    }
    result.outputs.push_back(entry);

    // SENSITISED SIDE STATES
    for (std::size_t pin = 0; pin < result.inputs.size(); ++pin) {
      std::vector<std::string> side_names(result.inputs);
      side_names.erase(side_names.begin() + static_cast<std::ptrdiff_t>(pin));

      std::vector<Sensitised> combinational;
      std::vector<Sensitised> enable;
      std::vector<Sensitised> disable;
      for (std::uint32_t side = 0; side < (1u << (n - 1)); ++side) {
        const char low = table.at(with_pin(side, pin, false));
        const char high = table.at(with_pin(side, pin, true));
        if (driven(low) && driven(high) && low != high) {
          combinational.push_back({side, low == '0', low, high});
        } else if (low == 'Z' && driven(high)) {
          enable.push_back({side, true, low, high});
          disable.push_back({side, false, low, high});
        } else if (driven(low) && high == 'Z') {
          enable.push_back({side, false, low, high});
          disable.push_back({side, true, low, high});
        }
      }
      const std::string& name = result.inputs[pin];
      add_arcs(result.arcs, name, output, "combinational", side_names, combinational);
      add_arcs(result.arcs, name, output, "three_state_disable", side_names, disable);
      add_arcs(result.arcs, name, output, "three_state_enable", side_names, enable);
    }
  }

  // ORDER
  auto position = [](const std::vector<std::string>& list, const std::string& item) {
    return std::find(list.begin(), list.end(), item) - list.begin();
  };
  const auto& outputs = model.outputs();
  std::stable_sort(result.arcs.begin(), result.arcs.end(), [&](const Arc& a, const Arc& b) {
    const auto key = [&](const Arc& arc) {
      return std::make_tuple(position(outputs, arc.output),
                             position(result.inputs, arc.related_pin), arc.timing_type, arc.when);
    };
    return key(a) < key(b);
  });
  return result;
}

// JSON
nlohmann::json to_json(const Discovery& discovery) {
  nlohmann::json json;
  json["cell"] = discovery.cell;
  json["inputs"] = discovery.inputs;
  json["outputs"] = nlohmann::json::array();
  for (const auto& output : discovery.outputs) {
    json["outputs"].push_back(
        {{"name", output.name},
         {"function", output.function},
         {"three_state", output.three_state}});
  }
  json["arcs"] = nlohmann::json::array();
  for (const auto& arc : discovery.arcs) {
    nlohmann::json states = nlohmann::json::array();
    for (const auto& state : arc.states) states.push_back(state.values);
    nlohmann::json on_rise = nlohmann::json::array();
    for (const auto& [before, after] : arc.on_rise) on_rise.push_back(std::string{before, after});
    json["arcs"].push_back({{"related_pin", arc.related_pin},
                            {"output", arc.output},
                            {"timing_type", arc.timing_type},
                            {"timing_sense", arc.timing_sense},
                            {"when", arc.when},
                            {"states", states},
                            {"on_rise", on_rise}});
  }
  json["problems"] = discovery.problems;
  return json;
}

Discovery from_json(const nlohmann::json& json) {
  Discovery discovery;
  discovery.cell = text_field(json, "cell", "discovery");
  const std::string where = "discovery of " + discovery.cell;
  discovery.inputs = text_list(json, "inputs", where);
  discovery.problems = text_list(json, "problems", where);

  std::vector<std::string> output_names;
  for (const auto& item : array_field(json, "outputs", where)) {
    Output output;
    output.name = text_field(item, "name", where + " output");
    output.function = text_field(item, "function", where + " output " + output.name);
    output.three_state = text_field(item, "three_state", where + " output " + output.name);
    output_names.push_back(output.name);
    discovery.outputs.push_back(output);
  }

  for (const auto& item : array_field(json, "arcs", where)) {
    Arc arc;
    arc.related_pin = text_field(item, "related_pin", where + " arc");
    arc.output = text_field(item, "output", where + " arc");
    const std::string label = where + " arc " + arc.related_pin + " to " + arc.output;
    arc.timing_type = text_field(item, "timing_type", label);
    arc.timing_sense = text_field(item, "timing_sense", label);
    arc.when = text_field(item, "when", label);
    if (!contains(discovery.inputs, arc.related_pin) || !contains(output_names, arc.output)) {
      throw Error("discovery JSON: " + label + " names a pin that the cell does not have");
    }
    if (!contains(timing_types, arc.timing_type)) {
      throw Error("discovery JSON: " + label + " has timing_type " + arc.timing_type);
    }
    if (!contains(timing_senses, arc.timing_sense)) {
      throw Error("discovery JSON: " + label + " has timing_sense " + arc.timing_sense);
    }

    std::set<std::string> side(discovery.inputs.begin(), discovery.inputs.end());
    side.erase(arc.related_pin);
    for (const auto& entry : array_field(item, "states", label)) {
      SideState state;
      if (!entry.is_object()) {
        throw Error("discovery JSON: " + label + " has a state that is not an object");
      }
      for (const auto& [pin, value] : entry.items()) {
        if (!value.is_boolean()) {
          throw Error("discovery JSON: " + label + " state value of " + pin +
                      " is not true or false");
        }
        state.values[pin] = value.get<bool>();
      }
      std::set<std::string> pins;
      for (const auto& [pin, value] : state.values) pins.insert(pin);
      if (pins != side) {
        throw Error("discovery JSON: " + label +
                    " has a state that does not give every side input");
      }
      arc.states.push_back(state);
    }
    for (const auto& entry : array_field(item, "on_rise", label)) {
      const std::string levels = entry.is_string() ? entry.get<std::string>() : "";
      const bool valid = levels.size() == 2 &&
                         std::all_of(levels.begin(), levels.end(),
                                     [](char c) { return c == '0' || c == '1' || c == 'Z'; });
      if (!valid) throw Error("discovery JSON: " + label + " has on_rise entry " + entry.dump());
      arc.on_rise.emplace_back(levels[0], levels[1]);
    }
    if (arc.on_rise.size() != arc.states.size()) {
      throw Error("discovery JSON: " + label + " has " + std::to_string(arc.states.size()) +
                  " states but " + std::to_string(arc.on_rise.size()) + " on_rise entries");
    }
    if (arc.states.empty()) throw Error("discovery JSON: " + label + " has no states");
    discovery.arcs.push_back(arc);
  }
  return discovery;
}

// TEXT
std::string to_text(const Discovery& discovery) {
  std::ostringstream out;
  out << "cell " << discovery.cell << "\n";
  for (const auto& output : discovery.outputs) {
    out << "  pin " << output.name << " function \"" << output.function << "\"";
    if (!output.three_state.empty()) out << " three_state \"" << output.three_state << "\"";
    out << "\n";
  }

  const std::vector<std::string> heading{"related_pin", "output", "timing_type",
                                         "timing_sense", "states", "when"};
  std::vector<std::vector<std::string>> rows{heading};
  for (const auto& arc : discovery.arcs) {
    rows.push_back({arc.related_pin, arc.output, arc.timing_type, arc.timing_sense,
                    std::to_string(arc.states.size()),
                    arc.when.empty() ? "" : "\"" + arc.when + "\""});
  }
  std::vector<std::size_t> width(heading.size(), 0);
  for (const auto& row : rows) {
    for (std::size_t c = 0; c < row.size(); ++c) width[c] = std::max(width[c], row[c].size());
  }
  for (const auto& row : rows) {
    std::string line = " ";
    for (std::size_t c = 0; c < row.size(); ++c) {
      line += " " + row[c];
      if (c + 1 < row.size()) line += std::string(width[c] - row[c].size(), ' ');
    }
    while (!line.empty() && line.back() == ' ') line.pop_back();
    out << line << "\n";
  }

  for (const auto& problem : discovery.problems) out << "  problem: " << problem << "\n";
  return out.str();
}

}  // namespace probearc::arcs
