#pragma once

#include <map>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "netlist/netlist.hpp"
#include "switchlevel/model.hpp"

namespace probearc::arcs {

struct SideState {
  std::map<std::string, bool> values;  // every input but the related pin
};

struct Arc {
  std::string related_pin;
  std::string output;
  std::string timing_type;   // combinational, three_state_enable, three_state_disable
  std::string timing_sense;  // positive_unate, negative_unate, non_unate
  std::string when;          // empty for the unconditional arc
  std::vector<SideState> states;
  std::vector<std::pair<char, char>> on_rise;  // output before and after the related pin rises
};

struct Output {
  std::string name;
  std::string function;
  std::string three_state;  // empty when the output is never Z
};

struct Discovery {
  std::string cell;
  std::vector<std::string> inputs;
  std::vector<Output> outputs;
  std::vector<Arc> arcs;
  std::vector<std::string> problems;  // a cell with any problem is left out of the library
};

// One output edge of an arc in one side state. Liberty's rise tables hold the
// edges whose output_rises is true: for combinational and three_state_enable
// arcs the output's new level is 1, and for three_state_disable arcs the
// driver was pulling low before it let go (0 to Z).
struct StateEdge {
  bool input_rises;    // edge of the related pin that causes it
  bool output_rises;
};
// Two edges for a combinational state, one for an enable or disable state.
// Throws for a state whose levels do not fit the arc's timing_type.
std::vector<StateEdge> state_edges(const Arc& arc, std::size_t state);

Discovery discover(const netlist::Cell& cell);
Discovery discover(const switchlevel::Model& model);

nlohmann::json to_json(const Discovery& discovery);
Discovery from_json(const nlohmann::json& json);
std::string to_text(const Discovery& discovery);

}  // namespace probearc::arcs
