#include "vmin/judge.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/spice.hpp"

namespace probearc::vmin {

namespace {

std::string number(double value) { return spice::deck_number(value); }

std::size_t bit_of(const CellPlan& plan, const std::string& pin) {
  auto found = std::find(plan.inputs.begin(), plan.inputs.end(), pin);
  if (found == plan.inputs.end()) throw Error(plan.cell + ": " + pin + " is not an input");
  return static_cast<std::size_t>(found - plan.inputs.begin());
}

std::size_t probe_for(CellPlan& plan, std::map<std::tuple<std::uint32_t, std::string, Role>, std::size_t>& index,
                      std::uint32_t vector, const std::string& output, Role role) {
  auto key = std::make_tuple(vector, output, role);
  auto found = index.find(key);
  if (found != index.end()) return found->second;
  plan.probes.push_back({vector, output, role});
  index[key] = plan.probes.size() - 1;
  return plan.probes.size() - 1;
}

char level_of(switchlevel::Level level) {
  switch (level) {
    case switchlevel::Level::Zero: return '0';
    case switchlevel::Level::One: return '1';
    case switchlevel::Level::Z: return 'Z';
    default: return 'X';
  }
}

}  // namespace

CellPlan plan_cell(const switchlevel::Model& model, const arcs::Discovery& discovery, const netlist::Cell& cell) {
  if (!discovery.problems.empty()) throw Error(cell.name + ": discovery has problems, so no Vmin is judged");
  CellPlan plan;
  plan.cell = cell.name;
  plan.inputs = model.inputs();
  plan.ports = cell.ports;
  plan.supply = model.supply();
  plan.ground = model.ground();

  std::map<std::tuple<std::uint32_t, std::string, Role>, std::size_t> probes;
  std::map<std::pair<std::uint32_t, std::string>, std::size_t> checks;
  for (const auto& arc : discovery.arcs) {
    ArcPlan arc_plan;
    arc_plan.arc = arc;
    std::uint32_t related = 1U << bit_of(plan, arc.related_pin);
    for (const auto& state : arc.states) {
      std::uint32_t side = 0;
      for (const auto& [pin, value] : state.values) {
        if (value) side |= 1U << bit_of(plan, pin);
      }
      for (std::uint32_t vector : {side, side | related}) {
        auto key = std::make_pair(vector, arc.output);
        auto found = checks.find(key);
        if (found == checks.end()) {
          Check check;
          check.vector = vector;
          check.output = arc.output;
          check.expected = level_of(model.evaluate(vector).at(arc.output));
          if (check.expected == 'X') throw Error(cell.name + ": " + arc.output + " is X in " + vector_text(plan, vector));
          if (check.expected == 'Z') {
            // The enabled driver is the same vector with the related (enable) pin flipped
            std::uint32_t enabled = vector ^ related;
            char drives = level_of(model.evaluate(enabled).at(arc.output));
            if (drives != '0' && drives != '1')
              throw Error(cell.name + ": " + arc.output + " is not driven in " + vector_text(plan, enabled) +
                          ", the enabled partner of " + vector_text(plan, vector));
            check.probe = probe_for(plan, probes, vector, arc.output, Role::hold_low);
            check.hold_high = probe_for(plan, probes, vector, arc.output, Role::hold_high);
            check.enabled = probe_for(plan, probes, enabled, arc.output, drives == '1' ? Role::hold_low : Role::hold_high);
          } else {
            check.probe = probe_for(plan, probes, vector, arc.output, Role::level);
          }
          plan.checks.push_back(check);
          found = checks.emplace(key, plan.checks.size() - 1).first;
        }
        arc_plan.checks.push_back(found->second);
      }
    }
    if (arc_plan.checks.empty()) throw Error(cell.name + ": arc " + arc.related_pin + " to " + arc.output + " has no state");
    plan.arcs.push_back(std::move(arc_plan));
  }
  return plan;
}

// One copy of the cell, so that a Monte Carlo sample judges one drawn cell.
// A three-state output also reaches a hold source through RHOLD, which a
// query switches between 1 mohm (held) and 1 Tohm (free), and the hold level
// follows VDD through its own level source.
std::string probe_lines(const CellPlan& plan) {
  std::set<std::string> held;
  for (const auto& probe : plan.probes) {
    if (probe.role != Role::level) held.insert(probe.output);
  }
  if (held.size() > 1) throw Error(plan.cell + ": hold probes on more than one output");
  std::string text, ports;
  for (const auto& port : plan.ports) {
    if (port == plan.supply) ports += " vdd";
    else if (port == plan.ground) ports += " vss";
    else ports += " cl_" + port;
  }
  for (const auto& input : plan.inputs) {
    text += "VLcl_" + input + " lcl_" + input + " 0 0\n";
    text += "Bcl_" + input + " cl_" + input + " 0 V = v(vdd) * v(lcl_" + input + ")\n";
  }
  text += "Xcl" + ports + " " + plan.cell + "\n";
  if (!held.empty()) {
    text += "RHOLD cl_" + *held.begin() + " hold_a " + number(kFreeResistance) + "\n";
    text += "VHOLD hold_a hold_b 0\n";
    text += "VLHOLD lhold 0 0\n";
    text += "BHOLD hold_b 0 V = v(vdd) * v(lhold)\n";
  }
  return text;
}

std::string query_commands(const CellPlan& plan, std::size_t index, double vdd) {
  const Probe& probe = plan.probes.at(index);
  std::string text;
  for (std::size_t bit = 0; bit < plan.inputs.size(); ++bit)
    text += "alter VLcl_" + plan.inputs[bit] + " dc=" + ((probe.vector >> bit) & 1U ? "1" : "0") + "\n";
  bool held = false;
  for (const auto& other : plan.probes) held = held || other.role != Role::level;
  if (held) {
    text += "alter RHOLD " + number(probe.role == Role::level ? kFreeResistance : kHeldResistance) + "\n";
    text += "alter VLHOLD dc=" + std::string(probe.role == Role::hold_high ? "1" : "0") + "\n";
  }
  text += "alter VDD dc=" + number(vdd) + "\nop\nlet echo_vdd = v(vdd)\n";
  text += "let reading = " + (probe.role == Role::level ? "v(cl_" + probe.output + ")" : std::string("i(VHOLD)")) + "\n";
  text += "echo probearc q vdd = $&echo_vdd\necho probearc q reading = $&reading\ndestroy all\n";
  return text;
}

double parse_reply(const std::string& reply, const CellPlan& plan, std::size_t index, double vdd) {
  const Probe& probe = plan.probes.at(index);
  std::string where = plan.cell + " " + probe.output + " in " + vector_text(plan, probe.vector) + " at VDD " + number(vdd);
  std::map<std::string, double> values;
  for (const auto& raw : split_lines(reply)) {
    auto words = split_words(raw);
    if (words.empty() || words[0] != "probearc") continue;
    if (words.size() != 5 || words[1] != "q" || words[3] != "=")
      throw Error(where + ": garbled line in the operating-point reply: '" + raw + "'");
    if (words[2] != "vdd" && words[2] != "reading") throw Error(where + ": unknown value " + words[2] + " in the reply");
    char* end = nullptr;
    double value = std::strtod(words[4].c_str(), &end);
    if (end != words[4].c_str() + words[4].size() || !std::isfinite(value))
      throw Error(where + ": value '" + words[4] + "' of " + words[2] + " is not a finite number");
    if (!values.emplace(words[2], value).second) throw Error(where + ": " + words[2] + " is read twice");
  }
  if (!values.count("vdd")) throw Error(where + ": the reply does not echo VDD");
  if (!values.count("reading")) throw Error(where + ": the reply holds no reading of the output");
  // Six digits are echoed
  if (!(std::fabs(values["vdd"] - vdd) <= 1e-5 * vdd))
    throw Error(where + ": echoed VDD " + six_digits(values["vdd"]) + " V is not the requested one");
  return values["reading"];
}

Outcome judge_check(const Check& check, double vdd, const Values& value) {
  Outcome outcome;
  if (check.expected == '1' || check.expected == '0') {
    double level = value(check.probe);
    double rail = check.expected == '1' ? vdd : 0.0;
    outcome.value = level;
    outcome.pass = std::fabs(level - rail) <= kLevelShare * vdd;
    if (!outcome.pass)
      outcome.why = check.output + " at " + six_digits(1000 * level) + " mV, not within 10% of " +
                    (check.expected == '1' ? "VDD" : "ground");
    return outcome;
  }
  double enabled = std::fabs(value(check.enabled));
  double worst = std::max(std::fabs(value(check.probe)), std::fabs(value(check.hold_high)));
  outcome.value = enabled > 0 ? worst / enabled : INFINITY;
  outcome.pass = worst < kDisabledShare * enabled;
  if (!outcome.pass)
    outcome.why = check.output + " disabled draws " + six_digits(worst) + " A held at a rail, against " +
                  six_digits(enabled) + " A enabled";
  return outcome;
}

std::string vector_text(const CellPlan& plan, std::uint32_t vector) {
  std::string text;
  for (std::size_t bit = 0; bit < plan.inputs.size(); ++bit) {
    if (!text.empty()) text += ' ';
    text += plan.inputs[bit] + "=" + ((vector >> bit) & 1U ? "1" : "0");
  }
  return text;
}

std::string side_text(const CellPlan& plan, const arcs::Arc& arc, std::uint32_t vector) {
  std::string text;
  for (std::size_t bit = 0; bit < plan.inputs.size(); ++bit) {
    if (plan.inputs[bit] == arc.related_pin) continue;
    if (!text.empty()) text += ' ';
    text += plan.inputs[bit] + "=" + ((vector >> bit) & 1U ? "1" : "0");
  }
  return text.empty() ? "none" : text;
}

}  // namespace probearc::vmin
