#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "characterise/characterise.hpp"
#include "characterise/deck_text.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"
#include "switchlevel/model.hpp"

namespace probearc::characterise {

namespace {

constexpr double kHeldResistance = 1e-3;     // ohm, output tied to VDD/2
constexpr double kFreeResistance = 1e12;     // ohm, output left free
constexpr double kZShare = 0.1;              // of the smallest driven current
constexpr double kRailShare = 0.1;           // of VDD

std::string number(double value) {
  std::ostringstream out;
  out.precision(4);
  out << value;
  return out.str();
}

}  // namespace

std::string describe_inputs(const std::map<std::string, bool>& values) {
  std::string text;
  for (const auto& [pin, level] : values) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return text;
}

void judge_function(FunctionProof& proof, double vdd) {
  if (proof.vectors.empty()) throw Error("function proof of " + proof.output + " has no vector");
  proof.misses.clear();
  proof.missed.clear();

  // Smallest driven current
  double smallest = -1;
  for (const auto& vector : proof.vectors) {
    if (!std::isfinite(vector.held_current) || !std::isfinite(vector.free_level))
      throw Error("function proof of " + proof.output + " holds a value that is not a number at " + describe_inputs(vector.inputs));
    if (vector.expected != '0' && vector.expected != '1' && vector.expected != 'Z')
      throw Error("function proof of " + proof.output + " expects level '" + std::string(1, vector.expected) + "' at " +
                  describe_inputs(vector.inputs));
    if (vector.expected == 'Z') continue;
    double current = std::fabs(vector.held_current);
    if (smallest < 0 || current < smallest) smallest = current;
  }
  if (!(smallest > 0)) throw Error("function proof of " + proof.output + " has no driven vector with a current");
  proof.enabled_current = smallest;

  for (std::size_t k = 0; k < proof.vectors.size(); ++k) {
    const auto& vector = proof.vectors[k];
    std::string at = describe_inputs(vector.inputs);
    if (vector.expected == 'Z') {
      double current = std::fabs(vector.held_current);
      if (current >= kZShare * smallest) {
        proof.missed.push_back(k);
        proof.misses.push_back(proof.output + " is driven where switch level gives Z at " + at + ": " + number(current * 1e6) +
                               " uA at VDD/2 (the smallest driven current is " + number(smallest * 1e6) + " uA), " +
                               number(vector.free_level) + " V when free");
      }
      continue;
    }
    double rail = vector.expected == '1' ? vdd : 0.0;
    if (std::fabs(vector.free_level - rail) > kRailShare * vdd) {
      proof.missed.push_back(k);
      proof.misses.push_back(proof.output + " is at " + number(vector.free_level) + " V where switch level gives " +
                             std::string(1, vector.expected) + " at " + at);
    }
  }
}

std::vector<FunctionProof> Characteriser::prove_function(const arcs::Discovery& discovery, const netlist::Cell& cell) {
  switchlevel::Model model(cell);
  const double vdd = corner_.vdd;
  std::vector<FunctionProof> proofs;

  for (const auto& output : model.outputs()) {
    FunctionProof proof;
    proof.output = output;
    auto table = model.truth_table(output);
    for (std::uint32_t row = 0; row < table.rows(); ++row) {
      VectorLevel vector;
      for (std::size_t i = 0; i < model.inputs().size(); ++i) vector.inputs[model.inputs()[i]] = (row >> i) & 1;
      vector.expected = table.at(row);
      proof.vectors.push_back(vector);
    }

    // SESSIONS
    std::vector<spice::Deck> decks;
    std::vector<std::vector<std::size_t>> members;
    for (std::size_t start = 0; start < proof.vectors.size(); start += options_.points_per_deck) {
      std::size_t end = std::min(proof.vectors.size(), start + static_cast<std::size_t>(options_.points_per_deck));
      spice::Deck deck;
      deck.name = cell.name + "." + output + ".function." + std::to_string(++deck_serial_);
      std::string points;
      detail::SideText declared = detail::side_text(proof.vectors[start].inputs, vdd, "");
      std::vector<std::size_t> group;
      for (std::size_t k = start; k < end; ++k) {
        std::string tag = "v" + std::to_string(k);
        detail::SideText inputs = detail::side_text(proof.vectors[k].inputs, vdd, tag, detail::Analysis::operating_point);
        spice::Point point;
        point.tag = tag;
        point.results = {"held_current", "free_level"};
        point.expected["held_resistance"] = kHeldResistance;
        point.expected["free_resistance"] = kFreeResistance;
        point.expected["vdd"] = vdd;
        for (const auto& [pin, level] : proof.vectors[k].inputs) point.expected["v_" + pin] = level ? vdd : 0.0;
        std::map<std::string, std::string> fields{
            {"tag", tag},
            {"input_alters", inputs.alters},
            {"held_resistance", spice::deck_number(kHeldResistance)},
            {"free_resistance", spice::deck_number(kFreeResistance)},
            {"output", output},
            {"input_echoes", inputs.echoes},
            {"input_prints", inputs.prints},
        };
        points += spice::render(function_point_template_, fields, options_.decks_dir + "/function_point.ctl");
        deck.points.push_back(point);
        group.push_back(k);
      }
      std::map<std::string, std::string> fields{
          {"cell", cell.name},
          {"output", output},
          {"corner", corner_.name},
          {"models", models_},
          {"netlist", options_.netlist},
          {"temperature", spice::deck_number(corner_.temperature)},
          {"vdd", spice::deck_number(vdd)},
          {"input_params", declared.params},
          {"input_sources", declared.sources},
          {"ports", detail::port_list(cell.ports)},
          {"points", points},
      };
      deck.text = spice::render(function_template_, fields, options_.decks_dir + "/function.sp");
      deck.reads = {options_.netlist};
      decks.push_back(std::move(deck));
      members.push_back(group);
    }

    auto outcomes = runner_.run_all(decks);
    for (std::size_t d = 0; d < outcomes.size(); ++d)
      for (std::size_t p = 0; p < members[d].size(); ++p) {
        const auto& point = outcomes[d].points.at(p);
        if (!point.ok) throw Error("function proof of " + cell.name + "/" + output + " failed: " + point.error);
        auto& vector = proof.vectors[members[d][p]];
        vector.held_current = point.values.at("held_current");
        vector.free_level = point.values.at("free_level");
      }
    judge_function(proof, vdd);

    // Three-state arcs whose edge starts or ends at a vector that missed
    for (std::size_t m = 0; m < proof.misses.size(); ++m) {
      const auto& vector = proof.vectors[proof.missed[m]];
      std::set<std::string> pins;
      for (const auto& arc : discovery.arcs) {
        if (arc.output != output || arc.timing_type == "combinational") continue;
        auto side = vector.inputs;
        side.erase(arc.related_pin);
        for (const auto& state : arc.states)
          if (side == state.values) pins.insert(arc.related_pin);
      }
      std::string names;
      for (const auto& pin : pins) names += (names.empty() ? "" : ", ") + pin + " to " + output;
      if (!names.empty()) proof.misses[m] += "; three-state arcs " + names;
    }
    proofs.push_back(proof);
  }
  return proofs;
}

}  // namespace probearc::characterise
