#include <algorithm>
#include <cmath>
#include <functional>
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
constexpr double kStartShare = 0.02;         // of VDD, between a driven or held output and its rail

// Disable edges
constexpr double kDisableEdgeStart = 100e-12;    // s
constexpr double kSteadyFrom = 20e-12;           // s, enabled current averaged from here
constexpr double kSteadyTo = 80e-12;             // s, to here
constexpr double kSteadySpread = 0.01;           // of the enabled current, largest change over that stretch
constexpr double kStoppedShare = 0.1;            // of the enabled current

std::string number(double value) { return spice::deck_number(value); }

// The cell's ground port is tied to node 0, so the load and every source share one reference.
std::string node(const std::string& port) {
  if (port == "VDD") return "vdd";
  if (port == "VSS") return "0";
  return port;
}

bool window_missed(const std::string& error) { return error.find("out of interval") != std::string::npos; }

bool held_start(const ReplayEdge& edge) { return edge.timing_type == "three_state_enable"; }

// SIDE INPUTS
// One deck declares one source per side pin, so every edge must name the same pins.
struct Declaration {
  std::string params, sources, nets;
};

Declaration declare(const std::string& cell, const std::vector<std::string>& ports, const std::string& related,
                    const std::string& output, const std::vector<ReplayEdge>& edges) {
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
    if (!(edge.slew > 0) || !(edge.load > 0)) throw Error("replay: edge of " + cell + " needs a positive slew and load");
  }
  Declaration declaration;
  for (const auto& port : ports) declaration.nets += (declaration.nets.empty() ? "" : " ") + node(port);
  for (const auto& pin : side_pins) {
    declaration.params += ".param side_" + pin + "=0\n";
    declaration.sources += "VHOLD_" + pin + " " + pin + " 0 {side_" + pin + "}\n";
  }
  return declaration;
}

struct SideLines {
  std::string alters, lets, prints;
};

SideLines side_lines(const ReplayEdge& edge, double vdd, const std::string& tag) {
  SideLines lines;
  for (const auto& [pin, level] : edge.side) {
    lines.alters += "alterparam side_" + pin + " = " + number(level ? vdd : 0.0) + "\n";
    lines.lets += "let hold_" + pin + " = v(" + pin + ")[0]\n";
    lines.prints += "echo probearc " + tag + " echo_side_" + pin + " = $&hold_" + pin + "\n";
  }
  return lines;
}

spice::Point stimulus_point(const std::string& tag, const ReplayEdge& edge, double vdd, double derate) {
  spice::Point point;
  point.tag = tag;
  point.expected["slew"] = edge.slew * derate;
  point.expected["load"] = edge.load;
  point.expected["vdd"] = vdd;
  point.expected["input_start"] = edge.input_rises ? 0.0 : vdd;
  for (const auto& [pin, level] : edge.side) point.expected["side_" + pin] = level ? vdd : 0.0;
  return point;
}

// RETRY LOOP
// Both benches run their edges in decks of up to per_deck points. An edge
// whose crossing falls past the window runs again with four times the
// window, twice at most.
struct RenderedPoint {
  std::string text;
  spice::Point point;
};
struct Session {
  Session(spice::Runner& runner, long& transients, int& serial, int per_deck, const std::string& name,
          const std::string& label, const std::string& netlist)
      : runner(runner), transients(transients), serial(serial), per_deck(per_deck), name(name), label(label),
        netlist(netlist) {}

  spice::Runner& runner;
  long& transients;
  int& serial;
  int per_deck;
  std::string name;                                                             // deck name without its serial
  std::string label;                                                            // cell and pin pair, for messages
  std::string netlist;
  std::function<bool(std::size_t)> group;                                       // edges of one group share a deck
  std::function<RenderedPoint(std::size_t, const std::string&, double)> point;  // edge, tag, window scale
  std::function<std::string(const std::string&, bool)> deck;                    // points text, group
  std::function<PointVerdict(std::size_t, const std::map<std::string, double>&)> judge;
};

std::vector<std::optional<ReplayMeasurement>> run_session(Session& session, std::size_t count,
                                                          std::vector<std::string>* errors) {
  std::vector<std::optional<ReplayMeasurement>> results(count);
  std::vector<std::string> failures(count);
  std::vector<double> window_scale(count, 1.0);
  std::vector<int> window_retries(count, 0);
  std::vector<std::size_t> pending(count);
  for (std::size_t k = 0; k < count; ++k) pending[k] = k;

  while (!pending.empty()) {
    std::vector<spice::Deck> decks;
    std::vector<std::vector<std::size_t>> members;
    for (bool group : {false, true}) {
      std::vector<std::size_t> chosen;
      for (std::size_t k : pending)
        if (session.group(k) == group) chosen.push_back(k);
      for (std::size_t first = 0; first < chosen.size(); first += session.per_deck) {
        std::size_t last = std::min(chosen.size(), first + static_cast<std::size_t>(session.per_deck));
        spice::Deck deck;
        deck.name = session.name + std::to_string(++session.serial);
        std::string points;
        std::vector<std::size_t> member;
        for (std::size_t p = first; p < last; ++p) {
          std::size_t k = chosen[p];
          RenderedPoint rendered = session.point(k, "e" + std::to_string(k), window_scale[k]);
          points += rendered.text;
          deck.points.push_back(rendered.point);
          member.push_back(k);
        }
        deck.text = session.deck(points, group);
        deck.reads = {session.netlist};
        decks.push_back(std::move(deck));
        members.push_back(member);
      }
    }

    auto outcomes = session.runner.run_all(decks);
    std::vector<std::size_t> retry;
    for (std::size_t d = 0; d < outcomes.size(); ++d) {
      for (std::size_t p = 0; p < members[d].size(); ++p) {
        std::size_t k = members[d][p];
        const auto& point = outcomes[d].points.at(p);
        if (!outcomes[d].from_cache) ++session.transients;
        bool again = false;
        if (!point.ok) {
          failures[k] = point.error;
          again = window_missed(point.error);
        } else {
          PointVerdict verdict = session.judge(k, point.values);
          if (verdict.measurement) {
            results[k] = verdict.measurement;
            failures[k].clear();
            continue;
          }
          std::string log = outcomes[d].from_cache ? "the cache record of " + outcomes[d].name : outcomes[d].log_path;
          failures[k] = "point " + point.tag + " of " + session.label + ": " + verdict.reason + ", in " + log;
          again = verdict.retry;
        }
        if (again && window_retries[k] < kWindowRetries) {
          ++window_retries[k];
          window_scale[k] *= 4;
          retry.push_back(k);
        }
      }
    }
    pending = retry;
  }

  if (errors) {
    errors->assign(count, "");
    for (std::size_t k = 0; k < count; ++k)
      if (!results[k]) (*errors)[k] = failures[k].empty() ? "no result" : failures[k];
  }
  return results;
}

spice::Setup runner_setup(const Corner& corner, const ReplaySetup& setup, const std::string& folder) {
  spice::Setup runs;
  runs.run_root = setup.out_dir + "/runs/" + folder + "/" + corner.name;
  runs.cache_dir = setup.out_dir + "/cache";
  runs.workers = setup.workers;
  runs.folder_files["replay_" + corner.section + ".lib"] = spice::library_section(
      characterise::kit_root() + "/libs.tech/ngspice/models/cornerMOSlv.lib", corner.section);
  return runs;
}

void check_setup(const Corner& corner, const ReplaySetup& setup, const liberty::Header& header) {
  if (setup.netlist.empty()) throw Error("replay: no netlist given");
  if (setup.edges_per_deck < 1) throw Error("replay: edges_per_deck must be at least 1");
  characterise::check_corner_header(header, corner, "the shipped header of " + corner.liberty);
}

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

// JUDGEMENT
PointVerdict judge_edge_point(const std::map<std::string, double>& values, const ReplayEdge& edge, double vdd,
                              double derate) {
  PointVerdict verdict;
  for (const char* name : {"delay", "span", "output_start"})
    if (!values.count(name) || !std::isfinite(values.at(name))) {
      verdict.reason = std::string("no number for ") + name;
      return verdict;
    }

  // The edge must leave the rail that its direction needs, within 2% of VDD.
  // A disabled ebufn_2 output floats at 1.08 V at DC, within 10% of VDD, so a
  // looser limit would take a floating output for a start.
  double start = values.at("output_start");
  double start_rail = edge.output_rises ? 0.0 : vdd;
  if (std::fabs(start - start_rail) > kStartShare * vdd) {
    verdict.reason = "output starts at " + number(start) + " V, not at the rail of a " +
                     (edge.output_rises ? "rising" : "falling") + (held_start(edge) ? " enable" : "") + " edge";
    return verdict;
  }
  double span = values.at("span");
  if (edge.output_rises ? !(span > 0) : !(span < 0)) {
    verdict.reason = "output thresholds crossed in the wrong order";
    return verdict;
  }
  ReplayMeasurement measurement;
  measurement.delay = values.at("delay");
  measurement.transition = std::fabs(span) / derate;
  measurement.start_level = start;
  verdict.measurement = measurement;
  return verdict;
}

PointVerdict judge_disable_point(const std::map<std::string, double>& values, const ReplayEdge& edge, double derate) {
  PointVerdict verdict;
  for (const char* name : {"delay", "span", "enabled", "enabled_spread", "final_share"})
    if (!values.count(name) || !std::isfinite(values.at(name))) {
      verdict.reason = std::string("no number for ") + name;
      return verdict;
    }

  // Current flows from the hold source into the pin while the driver pulls low.
  double enabled = values.at("enabled");
  if (enabled == 0 || (enabled > 0) != edge.output_rises) {
    verdict.reason = "pin draws " + number(enabled) + " A at mid-rail before the edge, which is not a driver pulling " +
                     (edge.output_rises ? "low (0 to Z)" : "high (1 to Z)");
    return verdict;
  }
  if (!(std::fabs(values.at("enabled_spread")) <= kSteadySpread * std::fabs(enabled))) {
    verdict.reason = "enabled current changes by " + number(values.at("enabled_spread")) + " A of " + number(enabled) +
                     " A before the edge";
    return verdict;
  }
  double final_share = values.at("final_share");
  if (!(std::fabs(final_share) < kStoppedShare)) {
    verdict.reason = "pin current is still " + number(100 * final_share) + "% of its enabled value at the end of the window";
    verdict.retry = true;
    return verdict;
  }
  double span = values.at("span");
  if (!(span > 0)) {
    verdict.reason = "current shares crossed in the wrong order";
    return verdict;
  }
  ReplayMeasurement measurement;
  measurement.delay = values.at("delay");
  measurement.transition = span / derate;
  measurement.enabled_current = enabled;
  measurement.final_share = final_share;
  verdict.measurement = measurement;
  return verdict;
}

spice::DriverWaveform driver_waveform_of(const liberty::Header& header) {
  if (header.driver_waveform_time.empty()) return spice::straight_ramp();
  return spice::driver_waveform_from(header.driver_waveform_time, header.driver_waveform_share,
                                     header.slew_lower_threshold_pct_rise / 100, header.slew_upper_threshold_pct_rise / 100,
                                     header.source_file + ", normalized_driver_waveform");
}

// COMBINATIONAL AND ENABLE BENCH
ReplayBench::ReplayBench(const Corner& corner, const ReplaySetup& setup)
    : corner_(corner), setup_(setup), header_(liberty::read_header(characterise::shipped_liberty_path(corner))),
      thresholds_(characterise::thresholds_from(header_)), runner_(runner_setup(corner, setup, "replay")) {
  check_setup(corner_, setup_, header_);
  deck_template_ = spice::read_template(setup_.decks_dir + "/replay.sp");
  point_template_ = spice::read_template(setup_.decks_dir + "/replay_point.ctl");
}

spice::Point ReplayBench::log_point(const std::string& tag, const ReplayEdge& edge) const {
  spice::Point point = stimulus_point(tag, edge, corner_.vdd, thresholds_.derate);
  point.results = {"delay", "span", "output_start"};
  return point;
}

std::vector<std::optional<ReplayMeasurement>> ReplayBench::run(const std::string& cell, const std::vector<std::string>& ports,
                                                               const std::string& related, const std::string& output,
                                                               const std::vector<ReplayEdge>& edges,
                                                               std::vector<std::string>* errors) {
  const characterise::Thresholds& t = thresholds_;
  const double vdd = corner_.vdd;
  if (edges.empty()) {
    if (errors) errors->clear();
    return {};
  }
  for (const auto& edge : edges) {
    if (edge.timing_type == "three_state_disable")
      throw Error("replay: a three_state_disable edge of " + cell + " belongs to the disable bench");
    if (edge.timing_type != "combinational" && !held_start(edge))
      throw Error("replay: unknown timing_type '" + edge.timing_type + "' on an edge of " + cell);
  }
  const Declaration declaration = declare(cell, ports, related, output, edges);

  Session session(runner_, transients_, deck_serial_, setup_.edges_per_deck, cell + "." + related + "." + output + ".replay",
                  cell + " " + related + " to " + output, setup_.netlist);
  session.group = [&](std::size_t k) { return held_start(edges[k]); };

  session.point = [&](std::size_t k, const std::string& tag, double scale) {
    const ReplayEdge& edge = edges[k];
    EdgePlan plan = plan_edge(edge.expected_delay, edge.expected_transition);

    // Thresholds of each edge's own direction
    double in_low = edge.input_rises ? t.slew_lower_rise : t.slew_lower_fall;
    double in_high = edge.input_rises ? t.slew_upper_rise : t.slew_upper_fall;
    double out_low = edge.output_rises ? t.slew_lower_rise : t.slew_lower_fall;
    double out_high = edge.output_rises ? t.slew_upper_rise : t.slew_upper_fall;
    double ramp = edge.slew * t.derate / (in_high - in_low);
    double from_level = edge.input_rises ? 0.0 : vdd;
    double tstop = kEdgeStart + ramp * setup_.waveform.duration() + plan.window * scale;

    // Stop halfway between the last threshold and the rail, and never
    // before the ramp ends, so an output already past that level at DC
    // still shows its start instead of a missed input crossing.
    double stop_level = edge.output_rises ? 0.5 * (out_high + 1) * vdd : 0.5 * out_low * vdd;
    std::string stop = "stop when time gt " + number(kEdgeStart + ramp * (setup_.waveform.duration() + 0.01)) + " when v(" + output + ") " +
                       (edge.output_rises ? "gt " : "lt ") + number(stop_level);

    SideLines side = side_lines(edge, vdd, tag);
    std::string hold_alter;
    if (held_start(edge)) hold_alter = "alterparam hold_level = " + number(edge.output_rises ? 0.0 : vdd) + "\n";
    std::map<std::string, std::string> fields{
        {"tag", tag},
        {"from_level", number(from_level)},
        {"to_level", number(vdd - from_level)},
        {"edge_delay", number(kEdgeStart)},
        {"edge_ramp", number(ramp)},
        {"load", number(edge.load)},
        {"side_alters", side.alters},
        {"hold_alter", hold_alter},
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
        {"side_lets", side.lets},
        {"side_prints", side.prints},
    };
    return RenderedPoint{spice::render(point_template_, fields, setup_.decks_dir + "/replay_point.ctl"),
                         log_point(tag, edge)};
  };

  // A disabled output is held at the other rail by .ic during the operating
  // point and released when the transient starts.
  session.deck = [&](const std::string& points, bool held) {
    std::map<std::string, std::string> fields{
        {"cell", cell},
        {"related", related},
        {"output", output},
        {"corner", corner_.name},
        {"models", "replay_" + corner_.section + ".lib"},
        {"netlist", setup_.netlist},
        {"temperature", number(corner_.temperature)},
        {"vdd", number(vdd)},
        {"side_params", declaration.params},
        {"side_sources", declaration.sources},
        {"hold", held ? ".param hold_level=0\n.ic v(" + output + ")={hold_level}\n" : ""},
        {"nets", declaration.nets},
        {"points", points},
        {"edge_pwl", spice::pwl_expression(setup_.waveform, "edge_delay", "edge_ramp", "edge_from", "edge_to")},
    };
    return spice::render(deck_template_, fields, setup_.decks_dir + "/replay.sp");
  };

  session.judge = [&](std::size_t k, const std::map<std::string, double>& values) {
    return judge_edge_point(values, edges[k], vdd, t.derate);
  };
  return run_session(session, edges.size(), errors);
}

// DISABLE BENCH
DisableBench::DisableBench(const Corner& corner, const ReplaySetup& setup)
    : corner_(corner), setup_(setup), header_(liberty::read_header(characterise::shipped_liberty_path(corner))),
      thresholds_(characterise::thresholds_from(header_)), runner_(runner_setup(corner, setup, "replay_disable")) {
  check_setup(corner_, setup_, header_);
  deck_template_ = spice::read_template(setup_.decks_dir + "/replay_disable.sp");
  point_template_ = spice::read_template(setup_.decks_dir + "/replay_disable_point.ctl");
}

spice::Point DisableBench::log_point(const std::string& tag, const ReplayEdge& edge) const {
  spice::Point point = stimulus_point(tag, edge, corner_.vdd, thresholds_.derate);
  point.expected["hold"] = 0.5 * corner_.vdd;
  point.results = {"delay", "span", "enabled", "enabled_spread", "final_share"};
  return point;
}

std::vector<std::optional<ReplayMeasurement>> DisableBench::run(const std::string& cell, const std::vector<std::string>& ports,
                                                                const std::string& related, const std::string& output,
                                                                const std::vector<ReplayEdge>& edges,
                                                                std::vector<std::string>* errors) {
  const characterise::Thresholds& t = thresholds_;
  const double vdd = corner_.vdd;
  if (edges.empty()) {
    if (errors) errors->clear();
    return {};
  }
  for (const auto& edge : edges)
    if (edge.timing_type != "three_state_disable")
      throw Error("replay: the disable bench takes three_state_disable edges, not " + edge.timing_type);
  const Declaration declaration = declare(cell, ports, related, output, edges);

  Session session(runner_, transients_, deck_serial_, setup_.edges_per_deck, cell + "." + related + "." + output + ".disable",
                  cell + " " + related + " to " + output, setup_.netlist);
  session.group = [](std::size_t) { return false; };

  session.point = [&](std::size_t k, const std::string& tag, double scale) {
    const ReplayEdge& edge = edges[k];
    EdgePlan plan = plan_edge(edge.expected_delay, edge.expected_transition);
    double in_low = edge.input_rises ? t.slew_lower_rise : t.slew_lower_fall;
    double in_high = edge.input_rises ? t.slew_upper_rise : t.slew_upper_fall;
    double ramp = edge.slew * t.derate / (in_high - in_low);
    double from_level = edge.input_rises ? 0.0 : vdd;

    // Current shares of the table's own edge: the slew thresholds, as fractions of the enabled current
    double upper = edge.output_rises ? t.slew_upper_rise : t.slew_upper_fall;
    double lower = edge.output_rises ? t.slew_lower_rise : t.slew_lower_fall;

    SideLines side = side_lines(edge, vdd, tag);
    std::map<std::string, std::string> fields{
        {"tag", tag},
        {"from_level", number(from_level)},
        {"to_level", number(vdd - from_level)},
        {"edge_delay", number(kDisableEdgeStart)},
        {"edge_ramp", number(ramp)},
        {"load", number(edge.load)},
        {"side_alters", side.alters},
        {"related", related},
        {"output", output},
        {"tmax", number(plan.max_step)},
        {"tstop", number(kDisableEdgeStart + ramp * setup_.waveform.duration() + plan.window * scale)},
        {"steady_from", number(kSteadyFrom)},
        {"steady_to", number(kSteadyTo)},
        {"in_mid", number((edge.input_rises ? t.input_rise : t.input_fall) * vdd)},
        {"in_low", number(in_low * vdd)},
        {"in_high", number(in_high * vdd)},
        {"tenth_fraction", number(kStoppedShare)},
        {"upper_fraction", number(upper)},
        {"lower_fraction", number(lower)},
        {"side_lets", side.lets},
        {"side_prints", side.prints},
    };
    return RenderedPoint{spice::render(point_template_, fields, setup_.decks_dir + "/replay_disable_point.ctl"),
                         log_point(tag, edge)};
  };

  session.deck = [&](const std::string& points, bool) {
    std::map<std::string, std::string> fields{
        {"cell", cell},
        {"related", related},
        {"output", output},
        {"corner", corner_.name},
        {"models", "replay_" + corner_.section + ".lib"},
        {"netlist", setup_.netlist},
        {"temperature", number(corner_.temperature)},
        {"vdd", number(vdd)},
        {"side_params", declaration.params},
        {"side_sources", declaration.sources},
        {"nets", declaration.nets},
        {"points", points},
        {"edge_pwl", spice::pwl_expression(setup_.waveform, "edge_delay", "edge_ramp", "edge_from", "edge_to")},
    };
    return spice::render(deck_template_, fields, setup_.decks_dir + "/replay_disable.sp");
  };

  session.judge = [&](std::size_t k, const std::map<std::string, double>& values) {
    return judge_disable_point(values, edges[k], t.derate);
  };
  return run_session(session, edges.size(), errors);
}

}  // namespace probearc::checks
