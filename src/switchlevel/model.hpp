#pragma once

#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "logic/cover.hpp"
#include "netlist/netlist.hpp"

namespace probearc::switchlevel {

enum class Level : char { Zero = '0', One = '1', X = 'X', Z = 'Z' };

// Channel-connected component. Rails and input pins are sources, never members.
struct Component {
  std::vector<std::string> nets;     // sorted
  std::vector<std::string> devices;  // netlist order
  std::vector<std::string> gates;    // nets on the gates of those devices, sorted
};

using Path = std::vector<std::string>;  // device names from the node to the rail

class Model {
 public:
  explicit Model(const netlist::Cell& cell);

  const std::string& cell_name() const { return cell_.name; }
  const netlist::Cell& cell() const { return cell_; }
  const std::vector<std::string>& inputs() const { return inputs_; }
  const std::vector<std::string>& outputs() const { return outputs_; }
  const std::string& supply() const { return supply_; }
  const std::string& ground() const { return ground_; }

  // GRAPH
  const std::vector<netlist::Device>& devices() const { return cell_.devices; }
  const netlist::Device& device(const std::string& name) const;
  const std::vector<Component>& components() const { return components_; }  // evaluation order
  const Component& component_of(const std::string& net) const;
  void remove_device(const std::string& name);  // left as an open

  // EVALUATION
  // Vector bit i is input i. Every net of the cell gets a level.
  std::map<std::string, Level> evaluate(std::uint32_t vector) const;
  std::map<std::string, Level> evaluate(const std::map<std::string, Level>& inputs) const;
  logic::TruthTable truth_table(const std::string& output) const;

  // CONDUCTING PATHS
  // Simple paths through devices whose gate is at 0 or 1 and turns them on.
  // A path ends on the terminal and never passes through another rail or input.
  std::vector<Path> paths(const std::string& node, const std::string& terminal,
                          std::uint32_t vector) const;
  std::vector<Path> paths_to_supply(const std::string& node, std::uint32_t vector) const;
  std::vector<Path> paths_to_ground(const std::string& node, std::uint32_t vector) const;

 private:
  void build();
  bool is_terminal(const std::string& net) const;
  bool conducts(const netlist::Device& device, const std::map<std::string, Level>& levels) const;
  void solve(const Component& component, std::map<std::string, Level>& levels) const;

  netlist::Cell cell_;
  std::vector<std::string> inputs_;
  std::vector<std::string> outputs_;
  std::string supply_;
  std::string ground_;
  std::vector<Component> components_;
  std::map<std::string, std::size_t> component_index_;  // net to position in components_
  std::map<std::string, std::size_t> device_index_;     // name to position in cell_.devices
};

char to_char(Level level);

}  // namespace probearc::switchlevel
