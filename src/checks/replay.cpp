#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <optional>
#include <sstream>

#include "arcs/discovery.hpp"
#include "checks/checks.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"

namespace probearc::checks {

namespace {

constexpr double kRelative = 0.05;
constexpr double kAbsolute = 2e-12;             // s
constexpr double kLimitTolerance = 0.02;        // of default_max_transition

bool same_arc(const liberty::TimingArc& timing, const arcs::Arc& arc) {
  return timing.related_pin == arc.related_pin && timing.timing_type == arc.timing_type && timing.when == arc.when;
}

std::string describe(const std::map<std::string, bool>& side) {
  std::string text;
  for (const auto& [pin, level] : side) text += (text.empty() ? "" : " ") + pin + "=" + (level ? "1" : "0");
  return text.empty() ? "no side input" : text;
}

// Largest value over the pair's tables of one output edge, for planning a run.
double table_guess(const std::vector<const liberty::TimingArc*>& timings, bool output_rises, bool transition,
                   double slew, double load) {
  double largest = -1e300;
  for (const auto* timing : timings) {
    const auto& table = transition ? (output_rises ? timing->rise_transition : timing->fall_transition)
                                   : (output_rises ? timing->cell_rise : timing->cell_fall);
    largest = std::max(largest, liberty::interpolate(*table, slew, load));
  }
  return largest;
}

struct LimitRow {
  std::string cell, output;
  double max_capacitance = 0;      // library units
  std::size_t edges = 0;
  CapacitanceVerdict verdict;
};

}  // namespace

CapacitanceVerdict judge_max_capacitance(const std::vector<TransitionSample>& samples, double limit, double tolerance) {
  CapacitanceVerdict verdict;
  if (!(limit > 0) || !std::isfinite(limit) || !(tolerance >= 0) || !std::isfinite(tolerance)) {
    verdict.problem = "the transition limit or its tolerance is not a positive number";
    return verdict;
  }
  if (samples.empty()) {
    verdict.problem = "no transition was measured";
    return verdict;
  }
  bool first = true;
  for (const auto& sample : samples) {
    if (!std::isfinite(sample.value) || !(sample.value > 0)) {
      verdict = CapacitanceVerdict{};
      verdict.problem = "transition at " + sample.where + " is not a positive number";
      return verdict;
    }
    if (first || sample.value > verdict.largest) {
      verdict.largest = sample.value;
      verdict.where = sample.where;
      first = false;
    }
  }
  verdict.error = (verdict.largest - limit) / limit;
  verdict.passed = std::fabs(verdict.largest - limit) <= tolerance * limit;
  return verdict;
}

int replay(ReplayBench& bench, const std::string& our_library, const std::vector<std::string>& cells,
           const std::string& report, const std::vector<std::pair<double, double>>& given_points) {
  const auto library = liberty::read_library(our_library);
  const liberty::Header& header = bench.header();
  const double time_unit = header.time_unit_seconds;
  const double cap_unit = header.capacitance_unit_farads;
  const double limit_slew = header.slew_index.at(0);
  const double transition_limit = header.default_max_transition * time_unit;
  std::map<std::string, WorstPoint> worst_points;    // class -> worst point
  std::vector<std::string> misses;
  std::vector<LimitRow> limit_rows;
  const long transients_before = bench.transients();
  std::optional<DisableBench> disable_bench;     // built for the first disable arc
  for (const auto& [slew, load] : given_points)
    if (!(slew > 0) || !(load > 0) || !std::isfinite(slew) || !std::isfinite(load))
      throw Error("replay: a given point needs a positive slew and load");

  for (const auto& cell_name : cells) {
    const auto& cell = liberty::find_cell(library, cell_name);
    auto netlist_cell = netlist::read_cell(bench.netlist(), cell_name);
    auto discovery = arcs::discover(netlist_cell);

    for (const auto& pin : cell.pins) {
      if (pin.direction != "output") continue;
      std::map<std::string, std::vector<const liberty::TimingArc*>> by_related;
      for (const auto& timing : pin.timing) by_related[timing.related_pin].push_back(&timing);

      LimitRow limit_row{cell_name, pin.name, pin.max_capacitance.value_or(0), 0, {}};
      std::vector<TransitionSample> limit_samples;
      std::string limit_failure;
      if (!pin.max_capacitance || !(*pin.max_capacitance > 0))
        limit_failure = "no positive max_capacitance is written";

      for (const auto& [related, timings] : by_related) {
        // Timing groups of one timing_type share a grid and side states
        std::map<std::string, std::vector<const liberty::TimingArc*>> by_type;
        for (const auto* timing : timings) by_type[timing->timing_type].push_back(timing);

        for (const auto& [type, group] : by_type) {
          std::vector<const arcs::Arc*> matched;
          for (const auto* timing : group) {
            auto found = std::find_if(discovery.arcs.begin(), discovery.arcs.end(), [&](const arcs::Arc& arc) {
              return arc.output == pin.name && same_arc(*timing, arc);
            });
            if (found == discovery.arcs.end())
              throw Error(cell_name + ": Liberty arc " + related + " to " + pin.name + " (" + type + ") when '" +
                          timing->when + "' is not among the discovered arcs");
            matched.push_back(&*found);
          }
          const bool disable = type == "three_state_disable";
          const std::string named_type = type == "combinational" ? "" : " " + type;

          // Every side state of the group, with the output edges it has
          std::vector<std::map<std::string, bool>> states;
          std::vector<std::vector<arcs::StateEdge>> edges_of;
          for (const auto* arc : matched)
            for (std::size_t k = 0; k < arc->states.size(); ++k) {
              auto found = arcs::state_edges(*arc, k);
              auto at = std::find(states.begin(), states.end(), arc->states[k].values);
              if (at == states.end()) {
                states.push_back(arc->states[k].values);
                edges_of.push_back(found);
                continue;
              }
              const auto& known = edges_of[at - states.begin()];
              bool same = known.size() == found.size();
              for (std::size_t e = 0; same && e < known.size(); ++e)
                same = known[e].input_rises == found[e].input_rises && known[e].output_rises == found[e].output_rises;
              if (!same)
                throw Error(cell_name + ": arcs of " + related + " to " + pin.name + " (" + type +
                            ") disagree on the edges of side state " + describe(arc->states[k].values));
            }

          // LOADS
          // A three-state output's tables are indexed by the total load, its
          // own capacitance of the table's edge included, so every table of
          // the group shares one external load axis. Fresh points lie on that
          // axis, and given points are total loads.
          const std::string pair_name = cell_name + " " + related + " to " + pin.name + named_type;
          const double held[2] = {liberty::held_capacitance(pin, true, pair_name),
                                  liberty::held_capacitance(pin, false, pair_name)};
          auto external_axis = [&](const liberty::Table& table, bool rising, const std::string& name) {
            std::vector<double> axis;
            for (double index : table.index_2)
              axis.push_back(liberty::external_load(index, held[rising ? 0 : 1], pair_name + " " + name));
            return axis;
          };
          const liberty::Table& reference = *group.front()->cell_rise;
          const std::vector<double> reference_axis = external_axis(reference, true, "cell_rise");
          for (const auto* timing : group) {
            const std::pair<const std::optional<liberty::Table>*, const char*> tables[] = {
                {&timing->cell_rise, "cell_rise"}, {&timing->rise_transition, "rise_transition"},
                {&timing->cell_fall, "cell_fall"}, {&timing->fall_transition, "fall_transition"}};
            for (std::size_t k = 0; k < 4; ++k) {
              const auto& table = *tables[k].first;
              bool shared = table && table->index_1 == reference.index_1;
              if (shared) {
                const auto axis = external_axis(*table, k < 2, tables[k].second);
                shared = axis.size() == reference_axis.size();
                for (std::size_t j = 0; shared && j < axis.size(); ++j)
                  shared = std::fabs(axis[j] - reference_axis[j]) <= 1e-6 * std::max(reference.index_2.back(), 1e-9);
              }
              if (!shared)
                throw Error(cell_name + ": " + type + " tables of " + related + " to " + pin.name +
                            " do not share one index" + (pin.three_state.empty() ? "" : " of external load"));
            }
          }
          auto points = given_points.empty() ? fresh_points(reference.index_1, reference_axis) : given_points;
          // Total load of an edge's tables and the external capacitor of its transient, library units
          auto edge_load = [&](double load, bool rising, bool given) {
            const double own = held[rising ? 0 : 1];
            if (!given) return std::make_pair(load + own, load);
            return std::make_pair(load, liberty::external_load(load, own, pair_name + " at " + std::to_string(load) + " pF"));
          };

          // EDGES
          // Every edge of every state at every point, then, for combinational
          // and enable groups, the max_capacitance edges of every state.
          std::vector<ReplayEdge> edges;
          std::vector<std::vector<std::size_t>> first_edge(points.size(), std::vector<std::size_t>(states.size()));
          auto add_edges = [&](std::size_t state, double slew, double load, bool given) {
            for (const auto& found : edges_of[state]) {
              const auto [total, external] = edge_load(load, found.output_rises, given);
              ReplayEdge edge;
              edge.timing_type = type;
              edge.side = states[state];
              edge.slew = slew * time_unit;
              edge.load = external * cap_unit;
              edge.input_rises = found.input_rises;
              edge.output_rises = found.output_rises;
              edge.expected_delay = table_guess(group, edge.output_rises, false, slew, total) * time_unit;
              edge.expected_transition = table_guess(group, edge.output_rises, true, slew, total) * time_unit;
              edges.push_back(edge);
            }
          };
          for (std::size_t p = 0; p < points.size(); ++p)
            for (std::size_t k = 0; k < states.size(); ++k) {
              first_edge[p][k] = edges.size();
              add_edges(k, points[p].first, points[p].second, !given_points.empty());
            }
          const std::size_t table_edges = edges.size();
          if (limit_failure.empty() && !disable)
            for (std::size_t k = 0; k < states.size(); ++k) add_edges(k, limit_slew, *pin.max_capacitance, true);

          std::vector<std::string> errors;
          std::vector<std::optional<ReplayMeasurement>> results;
          if (disable) {
            if (!disable_bench) disable_bench.emplace(bench.corner(), bench.setup());
            results = disable_bench->run(cell_name, netlist_cell.ports, related, pin.name, edges, &errors);
          } else {
            results = bench.run(cell_name, netlist_cell.ports, related, pin.name, edges, &errors);
          }

          // MAX_CAPACITANCE SAMPLES
          for (std::size_t e = table_edges; e < edges.size(); ++e) {
            ++limit_row.edges;
            std::string where = related + (edges[e].input_rises ? " rising" : " falling") + ", " + describe(edges[e].side);
            if (!results[e]) {
              if (limit_failure.empty()) limit_failure = "edge " + where + " could not be simulated: " + errors[e];
              continue;
            }
            limit_samples.push_back({results[e]->transition, where});
          }

          // TABLES
          auto failed = std::find_if(results.begin(), results.begin() + table_edges, [](const auto& r) { return !r; });
          if (failed != results.begin() + table_edges) {
            misses.push_back(cell_name + " " + related + " to " + pin.name + named_type +
                             ": replay point could not be simulated: " + errors[failed - results.begin()]);
            continue;
          }

          for (std::size_t a = 0; a < group.size(); ++a) {
            const auto* timing = group[a];
            const auto* arc = matched[a];
            std::vector<std::size_t> members;
            for (const auto& side : arc->states)
              members.push_back(static_cast<std::size_t>(std::find(states.begin(), states.end(), side.values) - states.begin()));

            for (std::size_t p = 0; p < points.size(); ++p) {
              const auto& [slew, load] = points[p];
              // The table claims the slowest delay and the slowest transition
              // of the states its when allows, for each output edge apart.
              double worst[4] = {-1, -1, -1, -1};
              bool seen[2] = {false, false};
              for (std::size_t member : members)
                for (std::size_t e = 0; e < edges_of[member].size(); ++e) {
                  const ReplayMeasurement& measured = *results[first_edge[p][member] + e];
                  int edge = edges_of[member][e].output_rises ? 0 : 1;
                  seen[edge] = true;
                  worst[edge] = std::max(worst[edge], measured.delay);
                  worst[2 + edge] = std::max(worst[2 + edge], measured.transition);
                }
              for (int edge = 0; edge < 2; ++edge) {
                const double total = edge_load(load, edge == 0, !given_points.empty()).first;
                for (int kind = 0; kind < 2; ++kind) {
                  const auto& table = kind == 0 ? (edge == 0 ? timing->cell_rise : timing->cell_fall)
                                                : (edge == 0 ? timing->rise_transition : timing->fall_transition);
                  std::ostringstream where;
                  where << cell_name << " " << related << " to " << pin.name
                        << (timing->when.empty() ? "" : " when " + timing->when) << named_type << " "
                        << characterise::table_name(kind * 2 + edge) << " at " << slew << " ns, " << total << " pF";
                  if (!seen[edge]) {
                    misses.push_back(where.str() + ": no side state of the arc makes this edge");
                    continue;
                  }
                  double simulated = worst[kind * 2 + edge];
                  double tabled = liberty::interpolate(*table, slew, total) * time_unit;
                  double ratio = bound_ratio(tabled, simulated, kRelative, kAbsolute);
                  std::string klass = type + (kind == 0 ? " delay" : " transition");
                  worst_points[klass].offer(ratio, 100 * (tabled - simulated) / simulated, (tabled - simulated) * 1e12,
                                            where.str());
                  if (ratio > 1) {
                    std::ostringstream line;
                    line << where.str() << ": table " << tabled * 1e12 << " ps, ngspice " << simulated * 1e12 << " ps";
                    misses.push_back(line.str());
                  }
                }
              }
            }
          }
        }
      }

      // MAX_CAPACITANCE VERDICT
      if (limit_failure.empty()) {
        limit_row.verdict = judge_max_capacitance(limit_samples, transition_limit, kLimitTolerance);
      } else {
        limit_row.verdict.problem = limit_failure;
      }
      std::ostringstream line;
      line << cell_name << " " << pin.name << " max_capacitance " << limit_row.max_capacitance << " pF: ";
      if (!limit_row.verdict.problem.empty()) {
        misses.push_back(line.str() + "cannot be checked: " + limit_row.verdict.problem);
      } else if (!limit_row.verdict.passed) {
        line << std::fixed << std::setprecision(4) << "largest transition " << limit_row.verdict.largest / time_unit
             << " ns (" << limit_row.verdict.where << ") is " << std::setprecision(2) << 100 * limit_row.verdict.error
             << "% from default_max_transition " << std::setprecision(4) << header.default_max_transition << " ns";
        misses.push_back(line.str());
      }
      limit_rows.push_back(limit_row);
    }
  }

  // REPORT
  std::ostringstream out;
  out << "# Unseen-point replay, " << header.nom_voltage << " V\n\n"
      << "Generated by `probearc replay` on " << our_library << " for";
  for (const auto& cell : cells) out << " " << cell;
  out << ". Every table is replayed in ngspice ";
  if (given_points.empty()) {
    out << "at one fresh point per grid cell, a third of the way across it in both axes, which refinement never simulates.";
  } else {
    out << "at the given points (ns, pF):";
    for (const auto& [slew, load] : given_points) out << " (" << slew << ", " << load << ")";
    out << ".";
  }
  out << " Every edge starts from the DC operating point of its input vector,"
      << " one edge per transient, in a deck that shares no stimulus or measure line with characterisation."
      << " Each when arc is compared with the largest delay and the largest"
      << " transition over its side states, and each unconditional arc with those over every state."
      << " An enable edge starts with its output held at the other rail by .ic during the operating point."
      << " A disable edge holds its output at VDD/2 through a 0 V ammeter, and its delay runs from the input's 50%"
      << " crossing to the first fall of the pin current through 10% of its value averaged before the edge, in a deck"
      << " of its own. A three-state output's tables are indexed by the total load, the pin's own capacitance of the"
      << " edge included, so its transients apply the index less that capacitance as their external capacitor, and"
      << " every load below is a table index. The bound is 5% or 2 ps, whichever is larger.\n\n"
      << "| arc class | points | worst error (%) | worst error (ps) | worst share of bound | where |\n|---|---|---|---|---|---|\n";
  for (const auto& [klass, w] : worst_points)
    out << "| " << klass << " | " << w.points << " | " << std::fixed << std::setprecision(2) << w.error_pct << " | "
        << w.error_ps << " | " << w.ratio << " | " << w.where << " |\n";
  out.unsetf(std::ios::floatfield);
  out << std::setprecision(6);

  out << "\n## max_capacitance\n\n"
      << "Each output drives its written max_capacitance (a total load for a three-state output) at the fastest slew of the shipped template (" << limit_slew
      << " ns), in every side state of its combinational and enable arcs and for every output edge of that state,"
      << " each from DC. The slowest"
      << " transition must lie within 2% of default_max_transition (" << header.default_max_transition << " ns).\n\n"
      << "| cell | output | max_capacitance (pF) | edges | largest transition (ns) | error (%) | where |\n"
      << "|---|---|---|---|---|---|---|\n";
  for (const auto& row : limit_rows) {
    out << "| " << row.cell << " | " << row.output << " | " << row.max_capacitance << " | " << row.edges << " | ";
    if (!row.verdict.problem.empty()) {
      out << "not checked | | " << row.verdict.problem << " |\n";
      continue;
    }
    out << std::fixed << std::setprecision(4) << row.verdict.largest / time_unit << " | " << std::setprecision(2)
        << 100 * row.verdict.error << " | " << row.verdict.where << " |\n";
    out.unsetf(std::ios::floatfield);
    out << std::setprecision(6);
  }

  out << "\nTransients run: "
      << bench.transients() - transients_before + (disable_bench ? disable_bench->transients() : 0) << ".\n";
  out << "\n";
  if (misses.empty()) out << "No point misses its bound.\n";
  else {
    out << "Points that miss (" << misses.size() << "):\n\n";
    for (const auto& line : misses) out << "- " << line << "\n";
  }
  std::filesystem::create_directories(std::filesystem::path(report).parent_path());
  std::ofstream file(report);
  if (!file) throw Error("cannot write " + report);
  file << out.str();
  std::cout << out.str();
  if (worst_points.empty()) {
    std::cerr << "replay: no table was replayed\n";
    return 1;
  }
  if (limit_rows.empty()) {
    std::cerr << "replay: no output was checked against its max_capacitance\n";
    return 1;
  }
  return misses.empty() ? 0 : 1;
}

}  // namespace probearc::checks
