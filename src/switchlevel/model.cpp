#include "switchlevel/model.hpp"

#include <algorithm>
#include <functional>
#include <numeric>
#include <set>

#include "common/error.hpp"

namespace probearc::switchlevel {

namespace {

constexpr int max_unknown_gates = 12;  // X or Z gates solved by enumeration in one component

class DisjointSets {
 public:
  explicit DisjointSets(std::size_t size) : parent_(size) {
    std::iota(parent_.begin(), parent_.end(), 0);
  }
  std::size_t find(std::size_t i) {
    while (parent_[i] != i) i = parent_[i] = parent_[parent_[i]];
    return i;
  }
  void join(std::size_t a, std::size_t b) {
    a = find(a);
    b = find(b);
    if (a != b) parent_[std::max(a, b)] = std::min(a, b);
  }

 private:
  std::vector<std::size_t> parent_;
};

std::string join_names(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

}  // namespace

char to_char(Level level) { return static_cast<char>(level); }

// CONSTRUCTION
Model::Model(const netlist::Cell& cell) : cell_(cell) {
  const auto directions = netlist::port_directions(cell_);
  for (const auto& port : cell_.ports) {
    switch (directions.at(port)) {
      case netlist::Direction::Input: inputs_.push_back(port); break;
      case netlist::Direction::Output: outputs_.push_back(port); break;
      case netlist::Direction::Supply:
        if (!supply_.empty()) {
          throw Error(cell_.file, cell_.line, "cell " + cell_.name + " has two supply ports");
        }
        supply_ = port;
        break;
      case netlist::Direction::Ground:
        if (!ground_.empty()) {
          throw Error(cell_.file, cell_.line, "cell " + cell_.name + " has two ground ports");
        }
        ground_ = port;
        break;
      case netlist::Direction::Unused: break;
    }
  }
  if (supply_.empty() || ground_.empty()) {
    throw Error(cell_.file, cell_.line, "cell " + cell_.name + " lacks a supply or ground port");
  }

  // SPICE node 0 is the ground rail
  for (auto& device : cell_.devices) {
    for (std::string* net : {&device.drain, &device.gate, &device.source, &device.bulk}) {
      if (*net == "0") *net = ground_;
    }
  }
  build();
}

bool Model::is_terminal(const std::string& net) const {
  return net == supply_ || net == ground_ ||
         std::find(inputs_.begin(), inputs_.end(), net) != inputs_.end();
}

void Model::build() {
  device_index_.clear();
  for (std::size_t i = 0; i < cell_.devices.size(); ++i) {
    if (!device_index_.emplace(cell_.devices[i].name, i).second) {
      throw Error(cell_.devices[i].file, cell_.devices[i].line,
                  "cell " + cell_.name + " has two devices named " + cell_.devices[i].name);
    }
  }

  // CHANNEL NETS
  std::map<std::string, std::size_t> net_id;
  std::vector<std::string> net_name;
  auto id_of = [&](const std::string& net) {
    const auto [it, added] = net_id.emplace(net, net_name.size());
    if (added) net_name.push_back(net);
    return it->second;
  };
  for (const auto& device : cell_.devices) {
    if (!is_terminal(device.drain)) id_of(device.drain);
    if (!is_terminal(device.source)) id_of(device.source);
  }
  DisjointSets sets(net_name.size());
  for (const auto& device : cell_.devices) {
    if (!is_terminal(device.drain) && !is_terminal(device.source)) {
      sets.join(net_id.at(device.drain), net_id.at(device.source));
    }
  }

  // COMPONENTS IN NETLIST ORDER
  std::map<std::size_t, std::size_t> by_root;
  std::vector<Component> found;
  for (const auto& device : cell_.devices) {
    const std::string* channel = !is_terminal(device.drain)    ? &device.drain
                                 : !is_terminal(device.source) ? &device.source
                                                               : nullptr;
    if (!channel) continue;  // rail to rail or rail to input, drives no node
    const std::size_t root = sets.find(net_id.at(*channel));
    const auto [it, added] = by_root.emplace(root, found.size());
    if (added) found.emplace_back();
    found[it->second].devices.push_back(device.name);
  }
  for (std::size_t id = 0; id < net_name.size(); ++id) {
    found[by_root.at(sets.find(id))].nets.push_back(net_name[id]);
  }
  std::map<std::string, std::size_t> home;
  for (std::size_t c = 0; c < found.size(); ++c) {
    auto& component = found[c];
    std::sort(component.nets.begin(), component.nets.end());
    std::set<std::string> gates;
    for (const auto& name : component.devices) {
      gates.insert(cell_.devices[device_index_.at(name)].gate);
    }
    component.gates.assign(gates.begin(), gates.end());
    for (const auto& net : component.nets) home[net] = c;
  }

  // EVALUATION ORDER
  std::vector<std::set<std::size_t>> waits_on(found.size());
  for (std::size_t c = 0; c < found.size(); ++c) {
    for (const auto& gate : found[c].gates) {
      const auto it = home.find(gate);
      if (it != home.end()) waits_on[c].insert(it->second);
    }
  }
  std::vector<std::size_t> order;
  std::vector<char> placed(found.size(), 0);
  for (bool progress = true; progress;) {
    progress = false;
    for (std::size_t c = 0; c < found.size(); ++c) {
      if (placed[c]) continue;
      const bool ready = std::all_of(waits_on[c].begin(), waits_on[c].end(),
                                     [&](std::size_t d) { return d != c && placed[d]; });
      if (!ready) continue;
      placed[c] = 1;
      order.push_back(c);
      progress = true;
      break;
    }
  }
  if (order.size() != found.size()) {
    std::vector<std::string> loop;
    for (std::size_t c = 0; c < found.size(); ++c) {
      if (placed[c]) continue;
      for (const auto& gate : found[c].gates) {
        const auto it = home.find(gate);
        if (it != home.end() && !placed[it->second]) loop.push_back(gate);
      }
    }
    std::sort(loop.begin(), loop.end());
    loop.erase(std::unique(loop.begin(), loop.end()), loop.end());
    throw Refusal(cell_.file, cell_.line,
                  "cell " + cell_.name + " is sequential (feedback through " + join_names(loop) +
                      "); only combinational cells can be characterised");
  }

  components_.clear();
  component_index_.clear();
  for (std::size_t c : order) {
    for (const auto& net : found[c].nets) component_index_[net] = components_.size();
    components_.push_back(std::move(found[c]));
  }
}

// GRAPH
const netlist::Device& Model::device(const std::string& name) const {
  const auto it = device_index_.find(name);
  if (it == device_index_.end()) {
    throw Error("switchlevel: cell " + cell_.name + " has no device " + name);
  }
  return cell_.devices[it->second];
}

const Component& Model::component_of(const std::string& net) const {
  const auto it = component_index_.find(net);
  if (it == component_index_.end()) {
    throw Error("switchlevel: net " + net + " of cell " + cell_.name +
                " is on no transistor channel");
  }
  return components_[it->second];
}

void Model::remove_device(const std::string& name) {
  const auto it = device_index_.find(name);
  if (it == device_index_.end()) {
    throw Error("switchlevel: cannot remove device " + name + ", cell " + cell_.name +
                " has none of that name");
  }
  cell_.devices.erase(cell_.devices.begin() + static_cast<std::ptrdiff_t>(it->second));
  build();
}

// EVALUATION
bool Model::conducts(const netlist::Device& device,
                     const std::map<std::string, Level>& levels) const {
  const auto it = levels.find(device.gate);
  const Level gate = it == levels.end() ? Level::Z : it->second;
  return device.polarity == netlist::Polarity::N ? gate == Level::One : gate == Level::Zero;
}

// Devices whose gate is X or Z are tried both on and off, in every
// combination. A net that does not come out the same every time is X.
void Model::solve(const Component& component, std::map<std::string, Level>& levels) const {
  std::vector<const netlist::Device*> on;
  std::vector<const netlist::Device*> unknown;
  for (const auto& name : component.devices) {
    const auto& device = cell_.devices[device_index_.at(name)];
    const auto it = levels.find(device.gate);
    const Level gate = it == levels.end() ? Level::Z : it->second;
    if (gate == Level::X || gate == Level::Z) {
      unknown.push_back(&device);
    } else if (conducts(device, levels)) {
      on.push_back(&device);
    }
  }
  if (unknown.size() > static_cast<std::size_t>(max_unknown_gates)) {
    throw Error("switchlevel: cell " + cell_.name + " has " + std::to_string(unknown.size()) +
                " devices with an X or Z gate in one component, the limit is " +
                std::to_string(max_unknown_gates));
  }

  std::map<std::string, std::size_t> position;
  for (std::size_t i = 0; i < component.nets.size(); ++i) position[component.nets[i]] = i;

  std::vector<Level> merged(component.nets.size(), Level::Z);
  const std::uint32_t trials = 1u << unknown.size();
  for (std::uint32_t trial = 0; trial < trials; ++trial) {
    std::vector<const netlist::Device*> active(on);
    for (std::size_t k = 0; k < unknown.size(); ++k) {
      if (trial >> k & 1u) active.push_back(unknown[k]);
    }

    DisjointSets sets(component.nets.size());
    for (const auto* device : active) {
      if (!is_terminal(device->drain) && !is_terminal(device->source)) {
        sets.join(position.at(device->drain), position.at(device->source));
      }
    }

    std::vector<char> up(component.nets.size(), 0);
    std::vector<char> down(component.nets.size(), 0);
    for (const auto* device : active) {
      const bool drain_end = is_terminal(device->drain);
      if (drain_end == is_terminal(device->source)) continue;
      const std::string& terminal = drain_end ? device->drain : device->source;
      const std::string& node = drain_end ? device->source : device->drain;
      const Level source = levels.at(terminal);
      const std::size_t root = sets.find(position.at(node));
      if (source == Level::One || source == Level::X) up[root] = 1;
      if (source == Level::Zero || source == Level::X) down[root] = 1;
    }

    for (std::size_t i = 0; i < component.nets.size(); ++i) {
      const std::size_t root = sets.find(i);
      const Level level = up[root] && down[root] ? Level::X
                          : up[root]             ? Level::One
                          : down[root]           ? Level::Zero
                                                 : Level::Z;
      if (trial == 0) {
        merged[i] = level;
      } else if (merged[i] != level) {
        merged[i] = Level::X;
      }
    }
  }

  for (std::size_t i = 0; i < component.nets.size(); ++i) levels[component.nets[i]] = merged[i];
}

std::map<std::string, Level> Model::evaluate(const std::map<std::string, Level>& inputs) const {
  std::map<std::string, Level> levels;
  levels[supply_] = Level::One;
  levels[ground_] = Level::Zero;
  for (const auto& [pin, level] : inputs) {
    if (std::find(inputs_.begin(), inputs_.end(), pin) == inputs_.end()) {
      throw Error("switchlevel: " + pin + " is not an input of cell " + cell_.name);
    }
  }
  for (const auto& pin : inputs_) {
    const auto it = inputs.find(pin);
    if (it == inputs.end()) {
      throw Error("switchlevel: no level given for input " + pin + " of cell " + cell_.name);
    }
    levels[pin] = it->second;
  }

  for (const auto& component : components_) solve(component, levels);

  // gate nets that no channel drives float
  for (const auto& device : cell_.devices) levels.emplace(device.gate, Level::Z);
  for (const auto& pin : outputs_) levels.emplace(pin, Level::Z);
  return levels;
}

std::map<std::string, Level> Model::evaluate(std::uint32_t vector) const {
  if (inputs_.size() < 32 && vector >> inputs_.size() != 0) {
    throw Error("switchlevel: vector " + std::to_string(vector) + " is out of range for the " +
                std::to_string(inputs_.size()) + " inputs of cell " + cell_.name);
  }
  std::map<std::string, Level> inputs;
  for (std::size_t i = 0; i < inputs_.size(); ++i) {
    inputs[inputs_[i]] = (vector >> i & 1u) ? Level::One : Level::Zero;
  }
  return evaluate(inputs);
}

logic::TruthTable Model::truth_table(const std::string& output) const {
  if (std::find(outputs_.begin(), outputs_.end(), output) == outputs_.end()) {
    throw Error("switchlevel: " + output + " is not an output of cell " + cell_.name);
  }
  logic::TruthTable table(inputs_, static_cast<char>(Level::Z));
  for (std::uint32_t row = 0; row < table.rows(); ++row) {
    table.set(row, to_char(evaluate(row).at(output)));
  }
  return table;
}

// CONDUCTING PATHS
std::vector<Path> Model::paths(const std::string& node, const std::string& terminal,
                               std::uint32_t vector) const {
  if (!is_terminal(terminal)) {
    throw Error("switchlevel: " + terminal + " is not a rail or input of cell " + cell_.name);
  }
  const Component& component = component_of(node);
  const auto levels = evaluate(vector);

  std::vector<const netlist::Device*> conducting;
  for (const auto& name : component.devices) {
    const auto& device = cell_.devices[device_index_.at(name)];
    if (conducts(device, levels)) conducting.push_back(&device);
  }

  std::vector<Path> found;
  std::set<std::string> visited{node};
  Path path;
  std::function<void(const std::string&)> walk = [&](const std::string& net) {
    for (const auto* device : conducting) {
      std::string other;
      if (device->drain == net) other = device->source;
      else if (device->source == net) other = device->drain;
      else continue;

      if (other == terminal) {
        path.push_back(device->name);
        found.push_back(path);
        path.pop_back();
      } else if (!is_terminal(other) && visited.insert(other).second) {
        path.push_back(device->name);
        walk(other);
        path.pop_back();
        visited.erase(other);
      }
    }
  };
  walk(node);
  std::sort(found.begin(), found.end());
  return found;
}

std::vector<Path> Model::paths_to_supply(const std::string& node, std::uint32_t vector) const {
  return paths(node, supply_, vector);
}

std::vector<Path> Model::paths_to_ground(const std::string& node, std::uint32_t vector) const {
  return paths(node, ground_, vector);
}

}  // namespace probearc::switchlevel
