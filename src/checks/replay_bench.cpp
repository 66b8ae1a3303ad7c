#include <algorithm>
#include <cmath>
#include <set>
#include <sstream>

#include "checks/replay_bench.hpp"
#include "common/error.hpp"

namespace probearc::checks {

namespace {

constexpr double kStepDivisor = 50;
constexpr double kStepFloor = 0.05e-12;      // s
constexpr double kEdgeStart = 25e-12;        // s, input held at its starting rail until here
constexpr int kWindowRetries = 2;

std::string number(double value) { return spice::deck_number(value); }

// The cell's ground port is tied to node 0, so the load and every source share one reference.
std::string node(const std::string& port) {
  if (port == "VDD") return "vdd";
  if (port == "VSS") return "0";
  return port;
}

bool window_missed(const std::string& error) { return error.find("out of interval") != std::string::npos; }

}  // namespace

EdgePlan plan_edge(double expected_delay, double expected_transition) {
  if (!std::isfinite(expected_delay) || !std::isfinite(expected_transition) || !(expected_transition > 0))
    throw Error("replay: expected delay " + number(expected_delay) + " s and transition " +
                number(expected_transition) + " s cannot plan an edge");
  EdgePlan plan;
  plan.window = std::fabs(expected_delay) + 2 * expected_transition + 50e-12;
  plan.max_step = std::max(std::min(std::fabs(expected_delay), expected_transition) / kStepDivisor, kStepFloor);
  return plan;
}

ReplayBench::ReplayBench(const characterise::Corner& corner, const ReplaySetup& setup)
    : corner_(corner), setup_(setup), header_(liberty::read_header(characterise::shipped_liberty_path(corner))),
      thresholds_(characterise::thresholds_from(header_)),
      runner_([&] {
        spice::Setup runs;
        runs.run_root = setup.out_dir + "/runs/replay/" + corner.name;
        runs.cache_dir = setup.out_dir + "/cache";
        runs.workers = setup.workers;
        runs.folder_files["replay_" + corner.section + ".lib"] = spice::library_section(
            characterise::kit_root() + "/libs.tech/ngspice/models/cornerMOSlv.lib", corner.section);
        return runs;
      }()) {
  if (setup_.netlist.empty()) throw Error("replay: no netlist given");
  if (setup_.edges_per_deck < 1) throw Error("replay: edges_per_deck must be at least 1");
  if (std::fabs(header_.nom_voltage - corner.vdd) > 1e-9 || std::fabs(header_.nom_temperature - corner.temperature) > 1e-9)
    throw Error("the shipped header of " + corner.liberty + " is not at " + corner.name + "'s voltage and temperature");
  deck_template_ = spice::read_template(setup_.decks_dir + "/replay.sp");
  point_template_ = spice::read_template(setup_.decks_dir + "/replay_point.ctl");
}

std::vector<std::optional<ReplayMeasurement>> ReplayBench::run(const std::string& cell, const std::vector<std::string>& ports,
                                                               const std::string& related, const std::string& output,
                                                               const std::vector<ReplayEdge>& edges,
                                                               std::vector<std::string>* errors) {
  const characterise::Thresholds& t = thresholds_;
  const double vdd = corner_.vdd;
  std::vector<std::optional<ReplayMeasurement>> results(edges.size());
  if (edges.empty()) return results;

  // SIDE PINS
  // One deck declares one source per side pin, so every edge must name the same pins.
  std::set<std::string> port_set(ports.begin(), ports.end());
  for (const auto& pin : {related, output})
    if (!port_set.count(pin)) throw Error("replay: " + pin + " is not a port of " + cell);
  std::vector<std::string> side_pins;
  for (const auto& [pin, level] : edges.front().side) {
    if (!port_set.count(pin) || pin == related || pin == output || pin == "VDD" || pin == "VSS")
      throw Error("replay: side input " + pin + " is not an input port of " + cell + " apart from " + related);
    side_pins.push_back(pin);
  }
  for (const auto& edge : edges) {
    std::vector<std::string> names;
    for (const auto& [pin, level] : edge.side) names.push_back(pin);
    if (names != side_pins) throw Error("replay: edges of " + cell + " " + related + " to " + output + " hold different side inputs");
  }
  std::string nets;
  for (const auto& port : ports) nets += (nets.empty() ? "" : " ") + node(port);
  std::string side_params, side_sources;
  for (const auto& pin : side_pins) {
    side_params += ".param side_" + pin + "=0\n";
    side_sources += "VHOLD_" + pin + " " + pin + " 0 {side_" + pin + "}\n";
  }

  std::vector<std::string> failures(edges.size());
  std::vector<double> window_scale(edges.size(), 1.0);
  std::vector<int> window_retries(edges.size(), 0);
  std::vector<std::size_t> pending(edges.size());
  for (std::size_t k = 0; k < edges.size(); ++k) pending[k] = k;

  // An edge whose crossing falls past the window runs again with four times
  // the window, twice at most.
  while (!pending.empty()) {
    std::vector<spice::Deck> decks;
    std::vector<std::vector<std::size_t>> members;
    for (std::size_t first = 0; first < pending.size(); first += setup_.edges_per_deck) {
      std::size_t last = std::min(pending.size(), first + static_cast<std::size_t>(setup_.edges_per_deck));
      spice::Deck deck;
      deck.name = cell + "." + related + "." + output + ".replay" + std::to_string(++deck_serial_);
      std::string points;
      std::vector<std::size_t> group;
      for (std::size_t p = first; p < last; ++p) {
        std::size_t k = pending[p];
        const ReplayEdge& edge = edges[k];
        if (!(edge.slew > 0) || !(edge.load > 0))
          throw Error("replay: edge of " + cell + " needs a positive slew and load");
        EdgePlan plan = plan_edge(edge.expected_delay, edge.expected_transition);
        std::string tag = "e" + std::to_string(k);

        // Thresholds of each edge's own direction
        double in_low = edge.input_rises ? t.slew_lower_rise : t.slew_lower_fall;
        double in_high = edge.input_rises ? t.slew_upper_rise : t.slew_upper_fall;
        double out_low = edge.output_rises ? t.slew_lower_rise : t.slew_lower_fall;
        double out_high = edge.output_rises ? t.slew_upper_rise : t.slew_upper_fall;
        double ramp = edge.slew * t.derate / (in_high - in_low);
        double from_level = edge.input_rises ? 0.0 : vdd;
        double tstop = kEdgeStart + ramp + plan.window * window_scale[k];

        // Stop halfway between the last threshold and the rail, and never
        // before the ramp ends, so an output already past that level at DC
        // still shows its start instead of a missed input crossing.
        double stop_level = edge.output_rises ? 0.5 * (out_high + 1) * vdd : 0.5 * out_low * vdd;
        std::string stop = "stop when time gt " + number(kEdgeStart + ramp) + " when v(" + output + ") " +
                           (edge.output_rises ? "gt " : "lt ") + number(stop_level);

        std::string side_alters, side_lets, side_prints;
        for (const auto& [pin, level] : edge.side) {
          side_alters += "alterparam side_" + pin + " = " + number(level ? vdd : 0.0) + "\n";
          side_lets += "let hold_" + pin + " = v(" + pin + ")[0]\n";
          side_prints += "echo probearc " + tag + " echo_side_" + pin + " = $&hold_" + pin + "\n";
        }
        std::map<std::string, std::string> fields{
            {"tag", tag},
            {"from_level", number(from_level)},
            {"to_level", number(vdd - from_level)},
            {"edge_delay", number(kEdgeStart)},
            {"edge_ramp", number(ramp)},
            {"load", number(edge.load)},
            {"side_alters", side_alters},
            {"output", output},
            {"related", related},
            {"stop", stop},
            {"tmax", number(plan.max_step)},
            {"tstop", number(tstop)},
            {"in_mid", number((edge.input_rises ? t.input_rise : t.input_fall) * vdd)},
            {"in_low", number(in_low * vdd)},
            {"in_high", number(in_high * vdd)},
            {"out_mid", number((edge.output_rises ? t.output_rise : t.output_fall) * vdd)},
            {"out_low", number(out_low * vdd)},
            {"out_high", number(out_high * vdd)},
            {"side_lets", side_lets},
            {"side_prints", side_prints},
        };
        points += spice::render(point_template_, fields, setup_.decks_dir + "/replay_point.ctl");

        spice::Point point;
        point.tag = tag;
        point.results = {"delay", "span", "output_start"};
        point.expected["slew"] = edge.slew * t.derate;
        point.expected["load"] = edge.load;
        point.expected["vdd"] = vdd;
        point.expected["input_start"] = from_level;
        for (const auto& [pin, level] : edge.side) point.expected["side_" + pin] = level ? vdd : 0.0;
        deck.points.push_back(point);
        group.push_back(k);
      }
      std::map<std::string, std::string> fields{
          {"cell", cell},
          {"related", related},
          {"output", output},
          {"corner", corner_.name},
          {"models", "replay_" + corner_.section + ".lib"},
          {"netlist", setup_.netlist},
          {"temperature", number(corner_.temperature)},
          {"vdd", number(vdd)},
          {"side_params", side_params},
          {"side_sources", side_sources},
          {"nets", nets},
          {"points", points},
      };
      deck.text = spice::render(deck_template_, fields, setup_.decks_dir + "/replay.sp");
      deck.reads = {setup_.netlist};
      decks.push_back(std::move(deck));
      members.push_back(group);
    }

    auto outcomes = runner_.run_all(decks);
    std::vector<std::size_t> retry;
    for (std::size_t d = 0; d < outcomes.size(); ++d) {
      for (std::size_t p = 0; p < members[d].size(); ++p) {
        std::size_t k = members[d][p];
        const auto& point = outcomes[d].points.at(p);
        if (!outcomes[d].from_cache) ++transients_;
        if (!point.ok) {
          failures[k] = point.error;
          if (window_missed(point.error) && window_retries[k] < kWindowRetries) {
            ++window_retries[k];
            window_scale[k] *= 4;
            retry.push_back(k);
          }
          continue;
        }
        const ReplayEdge& edge = edges[k];
        std::string log = outcomes[d].from_cache ? "the cache record of " + outcomes[d].name : outcomes[d].log_path;

        // The edge must leave the rail that its direction needs.
        double start = point.values.at("output_start");
        double start_rail = edge.output_rises ? 0.0 : vdd;
        if (std::fabs(start - start_rail) > 0.1 * vdd) {
          failures[k] = "point " + point.tag + " of " + cell + " " + related + " to " + output + ": output starts at " +
                        number(start) + " V, not at the rail of a " + (edge.output_rises ? "rising" : "falling") +
                        " edge, in " + log;
          continue;
        }
        double span = point.values.at("span");
        if (edge.output_rises ? !(span > 0) : !(span < 0)) {
          failures[k] = "point " + point.tag + " of " + cell + ": output thresholds crossed in the wrong order, in " + log;
          continue;
        }
        results[k] = ReplayMeasurement{point.values.at("delay"), std::fabs(span) / t.derate};
        failures[k].clear();
      }
    }
    pending = retry;
  }

  if (errors) {
    errors->assign(edges.size(), "");
    for (std::size_t k = 0; k < edges.size(); ++k)
      if (!results[k]) (*errors)[k] = failures[k].empty() ? "no result" : failures[k];
  }
  return results;
}

}  // namespace probearc::checks
