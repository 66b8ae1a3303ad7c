#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "arcs/discovery.hpp"
#include "netlist/netlist.hpp"
#include "switchlevel/model.hpp"

namespace probearc::vmin {

constexpr double kLevelShare = 0.10;          // of VDD, from the rail that the function gives
constexpr double kDisabledShare = 0.10;       // of the enabled drive current
constexpr double kHeldResistance = 1e-3;      // ohm, output to its hold source
constexpr double kFreeResistance = 1e15;      // ohm, the same while the output is read free

// One copy of the cell in the judge deck, with its own input vector
enum class Role { level, hold_low, hold_high };
struct Probe {
  std::uint32_t vector = 0;                   // bit i is model input i
  std::string output;
  Role role = Role::level;
};

// One judged vector of an arc. A driven output must sit within 10% of VDD of
// its rail. A disabled one, held at each rail in turn, must draw less than
// 10% of the current that the enabled driver (the related pin flipped) gives
// into the opposite rail.
struct Check {
  std::uint32_t vector = 0;
  std::string output;
  char expected = '0';                        // '0', '1' or 'Z'
  std::size_t probe = 0;                      // level probe, or the hold-low probe for Z
  std::size_t hold_high = 0, enabled = 0;     // for Z only
};

struct ArcPlan {
  arcs::Arc arc;
  std::vector<std::size_t> checks;            // into CellPlan::checks
};

struct CellPlan {
  std::string cell;
  std::vector<std::string> inputs;            // model order
  std::vector<std::string> ports;             // subckt order
  std::string supply, ground;
  std::vector<Probe> probes;
  std::vector<Check> checks;
  std::vector<ArcPlan> arcs;
};

// Every side state of every arc with the related pin at each rail
CellPlan plan_cell(const switchlevel::Model& model, const arcs::Discovery& discovery, const netlist::Cell& cell);

// One copy of the cell, its inputs driven by sources tied to the supply node
// through level sources that a query sets
std::string probe_lines(const CellPlan& plan);

// Commands of one operating point of one probe at `vdd`, and the reading of
// ngspice's reply: volts for a level probe, amperes into the hold source
// otherwise. Throws when the value or the echoed VDD is missing, repeated,
// garbled or not finite, or the echo is not the VDD asked for.
std::string query_commands(const CellPlan& plan, std::size_t probe, double vdd);
double parse_reply(const std::string& reply, const CellPlan& plan, std::size_t probe, double vdd);

struct Outcome {
  bool pass = false;
  double value = 0;                           // V, or the larger disabled current over the enabled one
  std::string why;                            // when failed
};
// `value` gives a probe's reading at `vdd`
using Values = std::function<double(std::size_t probe)>;
Outcome judge_check(const Check& check, double vdd, const Values& value);

// Input levels as `A=1 B=0`, and the side levels only
std::string vector_text(const CellPlan& plan, std::uint32_t vector);
std::string side_text(const CellPlan& plan, const arcs::Arc& arc, std::uint32_t vector);

}  // namespace probearc::vmin
