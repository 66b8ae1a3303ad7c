#include <algorithm>
#include <cmath>
#include <iostream>
#include <set>
#include <sstream>
#include <tuple>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"

namespace probearc::characterise {

namespace {

constexpr double kProbeSmallLoad = 10e-15;
constexpr double kProbeLargeLoad = 100e-15;

// The time step limit is a twentieth of the shorter of delay and output
// transition. On mux4_1 at 2.04 ns slew and 9 to 16 fF, a fortieth and a
// tenth gave delays within 0.01% and transitions within 0.15%, at a quarter
// of the run time, and the slow input ramp otherwise sets the cost.
constexpr double kStepDivisor = 20;

}  // namespace

// A negative delay (an output that passes 50% before a slow input does)
// counts by its size, and a delay under 10 ps as 10 ps, because the 2 ps
// floor of the bound rules there. Near the zero line of ebufn_2's enable
// rise (2.5 ns, 7.2 fF) a 0.9 ps step gave -1.202 ps against -1.201 ps at a
// 0.05 ps step, in a twelfth of the time.
double step_limit(double delay, double transition) {
  return std::max(std::min(std::max(std::fabs(delay), 10e-12) + 1e-12, transition) / kStepDivisor, 0.05e-12);
}

namespace {

std::string number(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

std::string describe(const std::map<std::string, bool>& side) {
  std::string text;
  for (const auto& [pin, level] : side) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return text.empty() ? "(no side input)" : text;
}

// How one side state of an arc is driven: which output edges it has (bit 0
// rise, bit 1 fall) and whether they follow the related pin's sense.
struct StateDrive {
  bool rises_with_input = true;
  int edges = 0;
};

StateDrive state_drive(const arcs::Arc& arc, std::size_t state) {
  StateDrive drive;
  const auto edges = arcs::state_edges(arc, state);
  drive.rises_with_input = edges.front().input_rises == edges.front().output_rises;
  for (const auto& edge : edges) drive.edges |= edge.output_rises ? 1 : 2;
  return drive;
}

Stimulus stimulus_for(const arcs::Arc& arc, std::size_t state) {
  Stimulus s;
  StateDrive drive = state_drive(arc, state);
  s.timing_type = arc.timing_type;
  s.side = arc.states.at(state).values;
  s.rises_with_input = drive.rises_with_input;
  s.rise = drive.edges & 1;
  s.fall = drive.edges & 2;
  return s;
}

// Generic first guess, used before any point of the pair has been measured.
void plan_generic(Stimulus& s, double drive) {
  double transition = 15e-12 + drive * s.load;
  double delay = 0.5 * s.slew + 0.5 * transition;
  s.window = 1.5 * (delay + 3 * transition) + 50e-12;
  s.max_step = step_limit(delay + 10e-12, transition);
}

struct Guide {                     // screening corners of one state: [slew low/high][load low/high]
  double slew[2], load[2];
  Edges corner[2][2];
};

void plan_guided(Stimulus& s, const Guide& g) {
  auto fraction = [](double x, double low, double high) { return std::clamp((x - low) / (high - low), 0.0, 1.0); };
  double u = fraction(s.slew, g.slew[0], g.slew[1]);
  double v = fraction(s.load, g.load[0], g.load[1]);
  auto at = [&](int table) {
    return (1 - u) * (1 - v) * edge_value(g.corner[0][0], table) + u * (1 - v) * edge_value(g.corner[1][0], table) +
           (1 - u) * v * edge_value(g.corner[0][1], table) + u * v * edge_value(g.corner[1][1], table);
  };
  // A state of an enable or disable arc has one output edge, so the other is NaN
  plan_stimulus(s, std::fmax(at(0), at(1)), std::fmax(at(2), at(3)));
  s.max_step = step_limit(std::fmin(at(0), at(1)), std::fmin(at(2), at(3)));
}

}  // namespace

// An output within 1% of its rail is about 2.8 transitions past its 50%
// crossing for an exponential edge; the window allows three.
void plan_stimulus(Stimulus& s, double delay, double transition) {
  s.window = std::max(delay, 0.0) + 3 * transition + 50e-12;
  s.max_step = step_limit(delay, transition);
}

double search_load(double load, double transition, double slope, const std::function<double(double)>& transition_at,
                   const LoadSearch& search) {
  if (!(search.target > 0) || !(search.tolerance > 0)) throw Error("a load search needs a positive target and tolerance");
  double previous_load = load, previous_transition = std::nan("");
  for (int step = 0;; ++step) {
    if (!std::isfinite(load) || !std::isfinite(transition))
      throw Error("a transition of " + number(transition) + " s at " + number(load) + " F is not a number");
    if (std::fabs(transition - search.target) <= search.tolerance * search.target) return load;
    if (step == search.max_steps)
      throw Error("did not come within " + number(100 * search.tolerance) + "% of " + number(search.target) + " s in " +
                  std::to_string(search.max_steps) + " steps (last " + number(load) + " F, " + number(transition) + " s)");
    if (std::isfinite(previous_transition) && load != previous_load)
      slope = (transition - previous_transition) / (load - previous_load);
    if (!(slope > 0)) throw Error("the transition does not grow with load near " + number(load) + " F");
    previous_load = load;
    previous_transition = transition;
    load += (search.target - transition) / slope;
    if (!(load > search.floor)) throw Error("the load falls to " + number(load) + " F, at or below " + number(search.floor) + " F");
    transition = transition_at(load);
  }
}

double OutputLoad::external(double grid) const {
  const double external = grid - least();
  if (!std::isfinite(grid) || external < -1e-6 * least())
    throw Error("a grid load of " + number(grid) + " F lies below the three-state output's own capacitance of " +
                number(least()) + " F");
  return std::max(external, 0.0);
}

double OutputLoad::index(double grid, bool rising) const { return grid - least() + (rising ? rise : fall); }

std::vector<std::string> Characteriser::prove(const arcs::Discovery& discovery, const netlist::Cell& cell) {
  std::vector<std::string> failed;
  double slew = header_.slew_index.at(1) * header_.time_unit_seconds;
  double load = kProbeSmallLoad;
  // An enable arc must drive its output from the other rail, and a disable
  // arc must stop its output current at mid-rail.
  for (const auto& arc : discovery.arcs) {
    std::vector<Stimulus> stimuli;
    for (std::size_t k = 0; k < arc.states.size(); ++k) {
      Stimulus s = stimulus_for(arc, k);
      s.slew = slew;
      s.load = load;
      plan_generic(s, 20e-12 / 1e-15);
      stimuli.push_back(s);
    }
    std::vector<std::string> errors;
    auto results = measure(cell.name, cell.ports, arc.related_pin, arc.output, stimuli, &errors);
    for (std::size_t k = 0; k < results.size(); ++k)
      if (!results[k]) {
        failed.push_back(arc.related_pin + " to " + arc.output + " " + arc.timing_type +
                         (arc.when.empty() ? "" : " when " + arc.when) + " is not sensitised in state " + describe(arc.states[k].values) + ": " +
                         (errors.empty() ? std::string("no result") : errors.front()));
        break;
      }
  }
  return failed;
}

CellRecord Characteriser::characterise(const std::string& cell_name) {
  CellRecord record;
  record.cell = cell_name;
  long transients_before = transients_;
  netlist::Cell cell = netlist::read_cell(options_.netlist, cell_name);
  record.discovery = arcs::discover(cell);
  record.area = lef_area(kit_lef_path(), cell_name);
  for (const auto& problem : record.discovery.problems) {
    record.cell_ok = false;
    record.left_out.push_back(cell_name + ": " + problem);
  }
  if (!record.cell_ok) return record;
  const std::string& only = options_.pair_related;
  if (!only.empty() && std::none_of(record.discovery.arcs.begin(), record.discovery.arcs.end(),
                                    [&](const arcs::Arc& arc) { return arc.related_pin == only; }))
    throw Error(cell_name + " has no arc from pin " + only);

  // FUNCTION PROOF
  // A cell whose transistors disagree with its discovered function is left
  // out before any table is measured.
  record.function_proofs = prove_function(record.discovery, cell);
  for (const auto& proof : record.function_proofs)
    for (const auto& miss : proof.misses) {
      record.cell_ok = false;
      record.left_out.push_back(cell_name + ": function proof: " + miss);
    }
  if (!record.cell_ok) {
    record.transients = transients_ - transients_before;
    return record;
  }

  // TRI-STATE OUTPUT CAPACITANCE
  // Charge over swing of the output pin with the driver disabled, over every
  // input vector that leaves the output at Z. It comes before any table,
  // because a three-state output's tables are indexed by the total load.
  const double cap_unit = header_.capacitance_unit_farads;
  std::vector<std::string> outputs;
  for (const auto& output : record.discovery.outputs) outputs.push_back(output.name);
  for (const auto& proof : record.function_proofs) {
    std::vector<std::map<std::string, bool>> disabled;
    for (const auto& vector : proof.vectors)
      if (vector.expected == 'Z') disabled.push_back(vector.inputs);
    if (disabled.empty()) continue;
    std::vector<std::string> others;
    for (const auto& output : outputs)
      if (output != proof.output) others.push_back(output);
    const auto capacitance = input_capacitance(cell_name, cell.ports, proof.output, others, disabled, ChargeWindow::swing);
    record.output_capacitance[proof.output] = capacitance;
    OutputLoad& load = record.output_load[proof.output];
    load.rise = liberty::written_value(capacitance.first / cap_unit) * cap_unit;
    load.fall = liberty::written_value(capacitance.second / cap_unit) * cap_unit;
  }
  for (const auto& output : outputs) record.output_load[output];

  // SENSITISATION PROOF
  for (const auto& failure : prove(record.discovery, cell)) {
    record.left_out.push_back(cell_name + ": " + failure);
  }

  const double time_unit = header_.time_unit_seconds;
  // A three-state output's grid starts at its own capacitance, with no external load
  auto min_load = [&](const std::string& output) {
    const OutputLoad& load = record.output_load.at(output);
    return load.rise > 0 || load.fall > 0 ? load.least() : header_.load_index.front() * cap_unit;
  };
  const double max_transition = header_.default_max_transition * time_unit;
  const double fastest = header_.slew_index.front() * time_unit;

  // Pin pairs and timing types, in discovery order
  std::vector<std::tuple<std::string, std::string, std::string>> pair_keys;
  for (const auto& arc : record.discovery.arcs) {
    std::tuple<std::string, std::string, std::string> key{arc.related_pin, arc.output, arc.timing_type};
    if (std::find(pair_keys.begin(), pair_keys.end(), key) == pair_keys.end()) pair_keys.push_back(key);
  }

  // DRIVE PROBE
  // Each pin pair's first state at two loads gives the drive slope and a first
  // guess of max_capacitance, the load at which the slower output edge, driven
  // by the fastest input slew, reaches the header's default_max_transition.
  std::map<std::string, double> slope_of;
  std::map<std::string, double> guess_of;
  for (const auto& [related, output, type] : pair_keys) {
    if (type != "combinational") continue;
    std::vector<Stimulus> stimuli;
    for (const auto& arc : record.discovery.arcs) {
      if (arc.related_pin != related || arc.output != output || arc.timing_type != "combinational") continue;
      for (double load : {kProbeSmallLoad, kProbeLargeLoad}) {
        Stimulus s;
        s.side = arc.states.front().values;
        s.slew = fastest;
        s.load = load;
        s.rises_with_input = state_drive(arc, 0).rises_with_input;
        plan_generic(s, 20e-12 / 1e-15);
        stimuli.push_back(s);
      }
    }
    std::vector<std::string> errors;
    auto results = measure(cell_name, cell.ports, related, output, stimuli, &errors);
    for (std::size_t k = 0; k + 1 < results.size(); k += 2) {
      if (!results[k] || !results[k + 1]) throw Error("drive probe of " + cell_name + " " + related + " to " + output + " failed: " + (errors.empty() ? "" : errors.front()));
      for (int table : {2, 3}) {
        double small = edge_value(*results[k], table), large = edge_value(*results[k + 1], table);
        double slope = (large - small) / (kProbeLargeLoad - kProbeSmallLoad);
        if (!(slope > 0)) throw Error("output transition of " + cell_name + "/" + output + " does not grow with load");
        double limit = record.output_load.at(output).least() + kProbeSmallLoad + (max_transition - small) / slope;
        slope_of[output] = std::max(slope_of[output], slope);
        if (!guess_of.count(output) || limit < guess_of[output]) guess_of[output] = limit;
      }
    }
  }
  drive_ = slope_of;
  for (const auto& output : record.discovery.outputs)
    if (!drive_.count(output.name))
      throw Error(cell_name + "/" + output.name + " has no combinational arc to probe its drive with");

  // MAX_CAPACITANCE
  // Every side state of every pair runs at the first guess, and the load is
  // then moved on the slowest edge by the secant rule until that edge is
  // within 0.5% of default_max_transition.
  for (const auto& [output, guess] : guess_of) {
    const OutputLoad& output_load = record.output_load.at(output);
    // Enabled drivers count too, because an enable edge drives the same load
    struct Candidate {
      std::string related;
      Stimulus stimulus;
    };
    std::vector<Candidate> candidates;
    for (const auto& arc : record.discovery.arcs) {
      if (arc.output != output || arc.timing_type == "three_state_disable") continue;
      for (std::size_t k = 0; k < arc.states.size(); ++k) {
        Candidate candidate{arc.related_pin, stimulus_for(arc, k)};
        bool known = std::any_of(candidates.begin(), candidates.end(), [&](const Candidate& c) {
          return c.related == candidate.related && c.stimulus.timing_type == candidate.stimulus.timing_type &&
                 c.stimulus.side == candidate.stimulus.side;
        });
        if (!known) candidates.push_back(candidate);
      }
    }
    auto run = [&](const Candidate& candidate, double load, bool rise, bool fall) {
      Stimulus s = candidate.stimulus;
      s.slew = fastest;
      s.load = output_load.external(load);
      s.rise = rise;
      s.fall = fall;
      plan_generic(s, drive_.at(output));
      std::vector<std::string> errors;
      auto result = measure(cell_name, cell.ports, candidate.related, output, {s}, &errors);
      if (!result.front())
        throw Error("max_capacitance run of " + cell_name + " " + candidate.related + " to " + output + " failed: " +
                    (errors.empty() ? std::string("no result") : errors.front()));
      return *result.front();
    };

    // Every candidate of a related pin and timing type in one batch, so the workers share them
    double load = guess;
    std::size_t slowest = 0;
    bool slowest_rises = true;
    double transition = -1;
    std::vector<std::pair<std::string, std::string>> groups;
    for (const auto& candidate : candidates) {
      std::pair<std::string, std::string> group{candidate.related, candidate.stimulus.timing_type};
      if (std::find(groups.begin(), groups.end(), group) == groups.end()) groups.push_back(group);
    }
    for (const auto& [related, type] : groups) {
      std::vector<Stimulus> stimuli;
      std::vector<std::size_t> members;
      for (std::size_t c = 0; c < candidates.size(); ++c) {
        if (candidates[c].related != related || candidates[c].stimulus.timing_type != type) continue;
        Stimulus s = candidates[c].stimulus;
        s.slew = fastest;
        s.load = output_load.external(load);
        plan_generic(s, drive_.at(output));
        stimuli.push_back(s);
        members.push_back(c);
      }
      std::vector<std::string> errors;
      auto results = measure(cell_name, cell.ports, related, output, stimuli, &errors);
      for (std::size_t k = 0; k < results.size(); ++k) {
        if (!results[k])
          throw Error("max_capacitance run of " + cell_name + " " + related + " to " + output + " failed: " +
                      (errors.empty() ? std::string("no result") : errors.front()));
        for (bool rising : {true, false}) {
          double value = rising ? results[k]->rise_transition : results[k]->fall_transition;
          if (value > transition) {
            transition = value;
            slowest = members[k];
            slowest_rises = rising;
          }
        }
      }
    }
    LoadSearch search;
    search.target = max_transition;
    search.floor = min_load(output);
    try {
      load = search_load(load, transition, drive_.at(output), [&](double next) {
        Edges e = run(candidates[slowest], next, slowest_rises, !slowest_rises);
        return slowest_rises ? e.rise_transition : e.fall_transition;
      }, search);
    } catch (const Error& error) {
      throw Error("max_capacitance of " + cell_name + "/" + output + ": " + error.what());
    }

    // Four significant figures, rounded down, so the limit never exceeds the
    // measured load. It is a total load, as the output's tables are.
    double in_units = output_load.index(load, slowest_rises) / cap_unit;
    double scale = std::pow(10.0, std::floor(std::log10(in_units)) - 3);
    record.max_capacitance[output] = std::floor(in_units / scale) * scale * cap_unit;
  }

  // PAIRS
  for (const auto& [related, output, type] : pair_keys) {
    if (!only.empty() && related != only) continue;
    PairRecord pair;
    pair.related = related;
    pair.output = output;
    pair.timing_type = type;
    std::vector<const arcs::Arc*> pair_arcs;
    for (const auto& arc : record.discovery.arcs)
      if (arc.related_pin == related && arc.output == output && arc.timing_type == type) pair_arcs.push_back(&arc);

    // Every side state once, with its output edges
    std::vector<StateDrive> drives;
    for (const auto* arc : pair_arcs)
      for (std::size_t k = 0; k < arc->states.size(); ++k)
        if (std::find(pair.states.begin(), pair.states.end(), arc->states[k].values) == pair.states.end()) {
          pair.states.push_back(arc->states[k].values);
          drives.push_back(state_drive(*arc, k));
        }
    auto state_index = [&](const std::map<std::string, bool>& side) {
      return static_cast<std::size_t>(std::find(pair.states.begin(), pair.states.end(), side) - pair.states.begin());
    };

    // A disable arc's output is held at mid-rail, so every load of its grid
    // shares the run at the smallest.
    const bool load_free = type == "three_state_disable";
    const OutputLoad& output_load = record.output_load.at(output);
    auto key_load = [&](double load) { return load_free ? min_load(output) : load; };
    auto stimulus_at = [&](std::size_t state, double slew, double load) {
      Stimulus s;
      s.timing_type = type;
      s.side = pair.states[state];
      s.slew = slew;
      s.load = output_load.external(key_load(load));
      s.rises_with_input = drives[state].rises_with_input;
      s.rise = drives[state].edges & 1;
      s.fall = drives[state].edges & 2;
      return s;
    };

    double max_load = record.max_capacitance.at(output);
    Grid start = starting_grid(header_.slew_index, min_load(output) / cap_unit, max_load / cap_unit);
    for (double& s : start.slew) s *= time_unit;
    for (double& c : start.load) c *= cap_unit;

    try {
      std::cerr << cell_name << " " << related << " to " << output << " " << type << ": screening " << pair.states.size()
                << (pair.states.size() == 1 ? " side state, " : " side states, ") << transients_ - transients_before
                << " transients so far" << std::endl;

      // SCREENING
      // The four grid corners are grid points of every later pass, so their
      // runs are kept as table values. A pair with a single state needs no
      // pick and screens its corners only, which serve as its guide.
      std::vector<std::pair<double, double>> screen_points{
          {start.slew.front(), start.load.front()}, {start.slew.front(), start.load.back()},
          {start.slew.back(), start.load.front()},  {start.slew.back(), start.load.back()}};
      if (pair.states.size() > 1)
        screen_points.push_back({0.5 * (start.slew.front() + start.slew.back()), 0.5 * (start.load.front() + start.load.back())});
      std::vector<Stimulus> stimuli;
      for (std::size_t state = 0; state < pair.states.size(); ++state)
        for (const auto& [slew, load] : screen_points) {
          Stimulus s = stimulus_at(state, slew, load);
          plan_generic(s, drive_.at(output));
          stimuli.push_back(s);
        }
      std::vector<std::string> errors;
      auto screened = measure(cell_name, cell.ports, related, output, stimuli, &errors);
      for (const auto& result : screened)
        if (!result) throw Error("screening failed: " + (errors.empty() ? std::string("no result") : errors.front()));

      std::map<std::tuple<std::size_t, double, double>, Edges> measured;
      std::vector<Guide> guides(pair.states.size());
      for (std::size_t state = 0; state < pair.states.size(); ++state) {
        Guide& g = guides[state];
        g.slew[0] = start.slew.front();
        g.slew[1] = start.slew.back();
        g.load[0] = start.load.front();
        g.load[1] = start.load.back();
        std::size_t base = state * screen_points.size();
        g.corner[0][0] = *screened[base + 0];
        g.corner[0][1] = *screened[base + 1];
        g.corner[1][0] = *screened[base + 2];
        g.corner[1][1] = *screened[base + 3];
        for (std::size_t p = 0; p < 4; ++p)
          measured[{state, screen_points[p].first, key_load(screen_points[p].second)}] = *screened[base + p];
      }

      // Slowest states per arc and output edge
      // Delay and transition are screened apart, because the state with the
      // slowest delay is often not the one with the slowest output edge.
      std::set<std::size_t> tracked;
      for (const auto* arc : pair_arcs) {
        ArcRecord arc_record;
        arc_record.arc = *arc;
        for (int edge : {0, 1}) {
          auto& picks = edge == 0 ? arc_record.rise_states : arc_record.fall_states;
          for (int table : {edge, edge + 2}) {
            std::vector<std::vector<double>> values;
            std::vector<std::size_t> members;
            for (const auto& side : arc->states) {
              std::size_t state = state_index(side.values);
              if (!(drives[state].edges & (1 << edge))) continue;
              members.push_back(state);
              std::vector<double> row;
              for (std::size_t p = 0; p < screen_points.size(); ++p)
                row.push_back(edge_value(*screened[state * screen_points.size() + p], table));
              values.push_back(row);
            }
            if (values.empty()) continue;
            for (std::size_t pick : slowest_states(values, ScreenLimits{})) {
              if (std::find(picks.begin(), picks.end(), members[pick]) == picks.end()) picks.push_back(members[pick]);
              tracked.insert(members[pick]);
            }
          }
        }
        pair.arcs.push_back(arc_record);
      }

      // The unconditional arc of a pair with when arcs is the point-by-point
      // slowest over its cubes, so its picks are the union of theirs, with
      // the slowest summed delay first. Screening it against every state of
      // the pair instead picked 10 to 16 of mux4_1's 16 select states.
      bool has_cubes = std::any_of(pair.arcs.begin(), pair.arcs.end(), [](const ArcRecord& a) { return !a.arc.when.empty(); });
      if (has_cubes) {
        tracked.clear();
        for (auto& arc_record : pair.arcs) {
          if (!arc_record.arc.when.empty()) {
            tracked.insert(arc_record.rise_states.begin(), arc_record.rise_states.end());
            tracked.insert(arc_record.fall_states.begin(), arc_record.fall_states.end());
          }
        }
        for (auto& arc_record : pair.arcs) {
          if (!arc_record.arc.when.empty()) continue;
          for (int edge : {0, 1}) {
            auto& picks = edge == 0 ? arc_record.rise_states : arc_record.fall_states;
            picks.clear();
            for (const auto& cube : pair.arcs)
              if (!cube.arc.when.empty())
                for (std::size_t state : edge == 0 ? cube.rise_states : cube.fall_states)
                  if (std::find(picks.begin(), picks.end(), state) == picks.end()) picks.push_back(state);
            auto summed = [&](std::size_t state) {
              double sum = 0;
              for (std::size_t p = 0; p < screen_points.size(); ++p) sum += edge_value(*screened[state * screen_points.size() + p], edge);
              return sum;
            };
            std::stable_sort(picks.begin(), picks.end(), [&](std::size_t a, std::size_t b) { return summed(a) > summed(b); });
          }
        }
      }

      // GRID REFINEMENT
      // The grid is refined on the slowest state of each output edge, with
      // centres and edge midpoints. Every other picked state then runs on
      // that grid and its cell centres, and edge midpoints only where a
      // centre misses, because a pin pair of mux4_1 holds up to 16 states.
      // A table takes the largest value of its picked states, delay and
      // transition each on its own, because the transition of the slowest
      // state jumps where another state becomes the slowest. A state runs
      // only the output edges that it was picked for.
      std::vector<int> edges_of(pair.states.size(), 0);   // bit 0 rise, bit 1 fall
      for (const auto& arc_record : pair.arcs) {
        for (std::size_t state : arc_record.rise_states) edges_of[state] |= 1;
        for (std::size_t state : arc_record.fall_states) edges_of[state] |= 2;
      }
      std::vector<std::pair<std::size_t, int>> tracked_states;
      for (std::size_t state : tracked) tracked_states.push_back({state, edges_of[state]});
      auto has_edge = [](const Edges& e, bool rising) { return std::isfinite(rising ? e.cell_rise : e.cell_fall); };
      auto ensure = [&](const std::vector<std::pair<double, double>>& points, const std::vector<std::pair<std::size_t, int>>& requests) {
        std::vector<Stimulus> batch;
        std::vector<std::tuple<std::size_t, double, double>> keys;
        for (const auto& [slew, load] : points)
          for (const auto& [state, wanted] : requests) {
            auto key = std::make_tuple(state, slew, key_load(load));
            auto found = measured.find(key);
            bool rise = (wanted & 1) && (found == measured.end() || !has_edge(found->second, true));
            bool fall = (wanted & 2) && (found == measured.end() || !has_edge(found->second, false));
            if ((!rise && !fall) || std::find(keys.begin(), keys.end(), key) != keys.end()) continue;
            Stimulus s = stimulus_at(state, slew, load);
            s.rise = rise;
            s.fall = fall;
            plan_guided(s, guides[state]);
            batch.push_back(s);
            keys.push_back(key);
          }
        if (batch.empty()) return;
        std::vector<std::string> batch_errors;
        auto results = measure(cell_name, cell.ports, related, output, batch, &batch_errors);
        for (std::size_t k = 0; k < results.size(); ++k) {
          if (!results[k]) throw Error("grid point failed: " + (batch_errors.empty() ? std::string("no result") : batch_errors.front()));
          Edges& entry = measured[keys[k]];
          if (batch[k].rise) {
            entry.cell_rise = results[k]->cell_rise;
            entry.rise_transition = results[k]->rise_transition;
          }
          if (batch[k].fall) {
            entry.cell_fall = results[k]->cell_fall;
            entry.fall_transition = results[k]->fall_transition;
          }
        }
      };
      auto arc_values = [&](double slew, double load) {
        std::vector<double> row;
        for (const auto& arc_record : pair.arcs) {
          std::vector<Edges> rising, falling;
          for (std::size_t state : arc_record.rise_states) rising.push_back(measured.at({state, slew, key_load(load)}));
          for (std::size_t state : arc_record.fall_states) falling.push_back(measured.at({state, slew, key_load(load)}));
          Edges worst = worst_edges(rising, falling);
          row.insert(row.end(), {worst.cell_rise, worst.cell_fall, worst.rise_transition, worst.fall_transition});
        }
        return row;
      };

      // Representatives refine their own edge's delay and transition only
      auto widest_arc = std::find_if(pair.arcs.begin(), pair.arcs.end(), [](const ArcRecord& a) { return a.arc.when.empty(); });
      const ArcRecord& widest = widest_arc != pair.arcs.end() ? *widest_arc : pair.arcs.front();
      if (widest.rise_states.empty() || widest.fall_states.empty())
        throw Error("the arc has no state for one of its output edges");
      std::vector<std::pair<std::size_t, int>> representatives{{widest.rise_states.front(), 1}};
      if (widest.fall_states.front() == widest.rise_states.front()) representatives.front().second = 3;
      else representatives.push_back({widest.fall_states.front(), 2});

      Sampler representative_sampler = [&](const std::vector<std::pair<double, double>>& points) {
        ensure(points, representatives);
        std::vector<std::vector<double>> values;
        for (const auto& [slew, load] : points) {
          std::vector<double> row;
          for (const auto& [state, wanted] : representatives)
            for (int table = 0; table < 4; ++table)
              if (wanted & (1 << (table % 2))) row.push_back(edge_value(measured.at({state, slew, key_load(load)}), table));
          values.push_back(row);
        }
        return values;
      };
      RefineLimits limits;
      auto not_converged = [&](const RefineResult& result) {
        std::ostringstream reason;
        reason << "grid did not converge within " << limits.max_points << " points an axis after " << result.passes
               << " passes; worst interpolation miss " << result.worst_error * 100 << "% of its bound at "
               << result.worst_where << "; grid reached " << result.grid.slew.size() << " slews by "
               << result.grid.load.size() << " loads";
        return Error(reason.str());
      };
      auto count_edges = [&] {
        pair.transients_measured = 0;
        for (const auto& [key, e] : measured) pair.transients_measured += has_edge(e, true) + has_edge(e, false);
      };
      auto progress = [&](const char* step) {
        return [&, step](int pass, const Grid& grid) {
          std::cerr << cell_name << " " << related << " to " << output << " " << type << ": " << step << " pass " << pass << ", grid "
                    << grid.slew.size() << " by " << grid.load.size() << ", " << transients_ - transients_before
                    << " transients so far" << std::endl;
        };
      };
      RefineResult first = refine(start, representative_sampler, limits, progress("refinement"));
      pair.refinement = first;
      count_edges();
      if (!first.converged) throw not_converged(first);

      // Centre check of every picked state on the representatives' grid
      Sampler every_state = [&](const std::vector<std::pair<double, double>>& points) {
        ensure(points, tracked_states);
        std::vector<std::vector<double>> values;
        for (const auto& [slew, load] : points) values.push_back(arc_values(slew, load));
        return values;
      };
      RefineResult checked = refine_centres(first.grid, every_state, limits, progress("centre check of every picked state,"));
      pair.refinement.grid = checked.grid;
      pair.refinement.converged = checked.converged;
      pair.refinement.passes = first.passes + checked.passes;
      if (checked.worst_error > first.worst_error) {
        pair.refinement.worst_error = checked.worst_error;
        pair.refinement.worst_where = checked.worst_where;
      }
      pair.centre_rounds = checked.passes - 1;
      count_edges();
      if (!checked.converged) throw not_converged(pair.refinement);
      const Grid& grid = checked.grid;

      // TABLES
      std::vector<std::vector<std::vector<double>>> values;   // [slew][load][arc table]
      for (double slew : grid.slew) {
        std::vector<std::vector<double>> row;
        for (double load : grid.load) row.push_back(arc_values(slew, load));
        values.push_back(row);
      }
      for (std::size_t a = 0; a < pair.arcs.size(); ++a) {
        for (int table = 0; table < 4; ++table) {
          liberty::Table t;
          for (double slew : grid.slew) t.index_1.push_back(slew / time_unit);
          for (double load : grid.load) t.index_2.push_back(output_load.index(load, table % 2 == 0) / cap_unit);
          for (std::size_t i = 0; i < grid.slew.size(); ++i) {
            std::vector<double> row;
            for (std::size_t j = 0; j < grid.load.size(); ++j) row.push_back(values[i][j].at(a * 4 + table) / time_unit);
            t.values.push_back(row);
          }
          pair.arcs[a].tables[table] = t;
        }
      }
      pair.ok = true;
    } catch (const Error& error) {
      pair.ok = false;
      pair.problem = error.what();
      record.left_out.push_back(cell_name + ": " + related + " to " + output + " " + type + ": " + error.what());
    }
    record.pairs.push_back(pair);
  }

  // A record of one pin's pairs is left without capacitances, so no Liberty cell is written from it
  if (!only.empty()) {
    record.cell_ok = false;
    record.transients = transients_ - transients_before;
    return record;
  }

  // INPUT CAPACITANCE
  for (const auto& pin : record.discovery.inputs) {
    std::vector<std::map<std::string, bool>> states;
    for (const auto& arc : record.discovery.arcs)
      if (arc.related_pin == pin)
        for (const auto& side : arc.states)
          if (std::find(states.begin(), states.end(), side.values) == states.end()) states.push_back(side.values);
    record.pin_capacitance[pin] = input_capacitance(cell_name, cell.ports, pin, outputs, states, ChargeWindow::delay_weighted);
  }

  bool any_pair_failed = std::any_of(record.pairs.begin(), record.pairs.end(), [](const PairRecord& p) { return !p.ok; });
  record.cell_ok = !any_pair_failed && record.left_out.empty();
  record.transients = transients_ - transients_before;
  return record;
}

liberty::Cell Characteriser::to_liberty(const CellRecord& record) const {
  const double cap_unit = header_.capacitance_unit_farads;
  liberty::Cell cell;
  cell.name = record.cell;
  cell.area = record.area;
  for (const auto& pin : record.discovery.inputs) {
    liberty::Pin p;
    p.name = pin;
    p.direction = "input";
    const auto& [rise, fall] = record.pin_capacitance.at(pin);
    p.rise_capacitance = rise / cap_unit;
    p.fall_capacitance = fall / cap_unit;
    p.capacitance = 0.5 * (rise + fall) / cap_unit;
    p.max_transition = header_.default_max_transition;
    cell.pins.push_back(p);
  }
  for (const auto& output : record.discovery.outputs) {
    liberty::Pin p;
    p.name = output.name;
    p.direction = "output";
    p.function = output.function;
    p.three_state = output.three_state;
    p.max_capacitance = record.max_capacitance.at(output.name) / cap_unit;
    if (!output.three_state.empty()) {
      const auto& [rise, fall] = record.output_capacitance.at(output.name);
      p.rise_capacitance = rise / cap_unit;
      p.fall_capacitance = fall / cap_unit;
      p.capacitance = 0.5 * (rise + fall) / cap_unit;
    }
    for (const auto& pair : record.pairs) {
      if (pair.output != output.name || !pair.ok) continue;
      for (const auto& arc_record : pair.arcs) {
        liberty::TimingArc timing;
        timing.related_pin = arc_record.arc.related_pin;
        timing.timing_type = arc_record.arc.timing_type;
        timing.timing_sense = arc_record.arc.timing_sense;
        timing.when = arc_record.arc.when;
        timing.cell_rise = arc_record.tables[0];
        timing.cell_fall = arc_record.tables[1];
        timing.rise_transition = arc_record.tables[2];
        timing.fall_transition = arc_record.tables[3];
        p.timing.push_back(timing);
      }
    }
    cell.pins.push_back(p);
  }
  return cell;
}

nlohmann::json Characteriser::to_json(const CellRecord& record) const {
  nlohmann::json j;
  j["cell"] = record.cell;
  j["corner"] = corner_.name;
  j["discovery"] = arcs::to_json(record.discovery);
  j["area_um2"] = record.area;
  j["transients"] = record.transients;
  j["cell_ok"] = record.cell_ok;
  j["left_out"] = record.left_out;
  for (const auto& proof : record.function_proofs) {
    nlohmann::json f;
    f["output"] = proof.output;
    f["vectors"] = proof.vectors.size();
    f["smallest_driven_current_a"] = proof.enabled_current;
    f["misses"] = proof.misses;
    for (std::size_t m = 0; m < proof.missed.size(); ++m) {
      const auto& vector = proof.vectors[proof.missed[m]];
      f["missed_vectors"].push_back({{"inputs", describe_inputs(vector.inputs)},
                                     {"switch_level", std::string(1, vector.expected)},
                                     {"held_current_a", vector.held_current},
                                     {"free_level_v", vector.free_level}});
    }
    j["function_proof"].push_back(f);
  }
  for (const auto& [output, limit] : record.max_capacitance) j["max_capacitance_pf"][output] = limit / header_.capacitance_unit_farads;
  for (const auto& [pin, value] : record.pin_capacitance)
    j["pin_capacitance_pf"][pin] = {value.first / header_.capacitance_unit_farads, value.second / header_.capacitance_unit_farads};
  for (const auto& [pin, value] : record.output_capacitance)
    j["output_capacitance_disabled_pf"][pin] = {value.first / header_.capacitance_unit_farads,
                                                value.second / header_.capacitance_unit_farads};
  for (const auto& pair : record.pairs) {
    nlohmann::json p;
    p["related"] = pair.related;
    p["output"] = pair.output;
    p["timing_type"] = pair.timing_type;
    p["ok"] = pair.ok;
    p["problem"] = pair.problem;
    p["states"] = pair.states.size();
    // Refinement figures only where refinement ran; a pair that failed
    // earlier has its reason in "problem" and no figures at all.
    if (pair.refinement.passes > 0) {
      p["grid_points"] = {pair.refinement.grid.slew.size(), pair.refinement.grid.load.size()};
      p["representative_points"] = pair.refinement.samples.size();
      p["passes"] = pair.refinement.passes;
      p["converged"] = pair.refinement.converged;
      p["worst_interpolation_miss_of_bound"] = pair.refinement.worst_error;
      p["worst_interpolation_miss_at"] = pair.refinement.worst_where;
      p["centre_check_rounds"] = pair.centre_rounds;
      p["state_edges_measured"] = pair.transients_measured;
    }
    for (const auto& arc_record : pair.arcs) {
      nlohmann::json a;
      a["when"] = arc_record.arc.when;
      a["timing_sense"] = arc_record.arc.timing_sense;
      std::vector<std::string> rise, fall;
      for (auto state : arc_record.rise_states) rise.push_back(describe(pair.states[state]));
      for (auto state : arc_record.fall_states) fall.push_back(describe(pair.states[state]));
      a["rise_states"] = rise;
      a["fall_states"] = fall;
      p["arcs"].push_back(a);
    }
    j["pairs"].push_back(p);
  }
  return j;
}

}  // namespace probearc::characterise
