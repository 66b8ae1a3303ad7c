#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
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

bool output_rises_with_input(const arcs::Arc& arc, std::size_t state) {
  const auto& edge = arc.on_rise.at(state);
  if (edge.first == '0' && edge.second == '1') return true;
  if (edge.first == '1' && edge.second == '0') return false;
  throw Error("arc " + arc.related_pin + " to " + arc.output + " does not toggle its output in side state " +
              std::to_string(state));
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
  std::map<std::string, WorstPoint> worst;    // class -> worst point
  std::vector<std::string> misses;
  std::vector<LimitRow> limit_rows;
  const long transients_before = bench.transients();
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
        std::vector<const arcs::Arc*> matched;
        for (const auto* timing : timings) {
          auto found = std::find_if(discovery.arcs.begin(), discovery.arcs.end(), [&](const arcs::Arc& arc) {
            return arc.output == pin.name && same_arc(*timing, arc);
          });
          if (found == discovery.arcs.end())
            throw Error(cell_name + ": Liberty arc " + related + " to " + pin.name + " when '" + timing->when +
                        "' is not among the discovered arcs");
          matched.push_back(&*found);
        }

        // Every side state of the pair, and those of its combinational arcs
        std::vector<std::map<std::string, bool>> states;
        std::vector<bool> rises;
        std::vector<bool> combinational;
        for (const auto* arc : matched)
          for (std::size_t k = 0; k < arc->states.size(); ++k) {
            auto at = std::find(states.begin(), states.end(), arc->states[k].values);
            if (at == states.end()) {
              states.push_back(arc->states[k].values);
              rises.push_back(output_rises_with_input(*arc, k));
              combinational.push_back(false);
              at = states.end() - 1;
            }
            if (arc->timing_type == "combinational") combinational[at - states.begin()] = true;
          }

        // Fresh points from the first table; every table of the pair shares its index
        const liberty::Table& reference = *timings.front()->cell_rise;
        for (const auto* timing : timings)
          for (const auto* table : {&timing->cell_rise, &timing->cell_fall, &timing->rise_transition, &timing->fall_transition})
            if (!*table || (*table)->index_1 != reference.index_1 || (*table)->index_2 != reference.index_2)
              throw Error(cell_name + ": tables of " + related + " to " + pin.name + " do not share one index");
        auto points = given_points.empty() ? fresh_points(reference.index_1, reference.index_2) : given_points;

        // EDGES
        // Both input edges of every state at every point, then the
        // max_capacitance edges of the combinational states.
        std::vector<ReplayEdge> edges;
        auto add_edge = [&](std::size_t state, bool input_rises, double slew, double load) {
          ReplayEdge edge;
          edge.side = states[state];
          edge.slew = slew * time_unit;
          edge.load = load * cap_unit;
          edge.input_rises = input_rises;
          edge.output_rises = rises[state] == input_rises;
          edge.expected_delay = table_guess(timings, edge.output_rises, false, slew, load) * time_unit;
          edge.expected_transition = table_guess(timings, edge.output_rises, true, slew, load) * time_unit;
          edges.push_back(edge);
        };
        for (const auto& [slew, load] : points)
          for (std::size_t k = 0; k < states.size(); ++k)
            for (bool input_rises : {true, false}) add_edge(k, input_rises, slew, load);
        const std::size_t table_edges = edges.size();
        if (limit_failure.empty())
          for (std::size_t k = 0; k < states.size(); ++k)
            if (combinational[k])
              for (bool input_rises : {true, false}) add_edge(k, input_rises, limit_slew, *pin.max_capacitance);

        std::vector<std::string> errors;
        auto results = bench.run(cell_name, netlist_cell.ports, related, pin.name, edges, &errors);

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
          misses.push_back(cell_name + " " + related + " to " + pin.name + ": replay point could not be simulated: " +
                           errors[failed - results.begin()]);
          continue;
        }
        auto edges_at = [&](std::size_t point, std::size_t state) {
          const auto& up = *results[(point * states.size() + state) * 2];
          const auto& down = *results[(point * states.size() + state) * 2 + 1];
          const auto& output_rise = rises[state] ? up : down;
          const auto& output_fall = rises[state] ? down : up;
          return characterise::Edges{output_rise.delay, output_fall.delay, output_rise.transition, output_fall.transition};
        };

        for (std::size_t a = 0; a < timings.size(); ++a) {
          const auto* timing = timings[a];
          const auto* arc = matched[a];
          std::vector<std::size_t> members;
          for (const auto& side : arc->states)
            members.push_back(static_cast<std::size_t>(std::find(states.begin(), states.end(), side.values) - states.begin()));

          for (std::size_t p = 0; p < points.size(); ++p) {
            const auto& [slew, load] = points[p];
            // The table claims the slowest delay and the slowest transition of the states its when allows.
            std::vector<characterise::Edges> member_edges;
            for (std::size_t member : members) member_edges.push_back(edges_at(p, member));
            const characterise::Edges worst_state = characterise::worst_edges(member_edges, member_edges);
            for (int edge = 0; edge < 2; ++edge) {
              for (int kind = 0; kind < 2; ++kind) {
                const auto& table = kind == 0 ? (edge == 0 ? timing->cell_rise : timing->cell_fall)
                                              : (edge == 0 ? timing->rise_transition : timing->fall_transition);
                double simulated = characterise::edge_value(worst_state, kind * 2 + edge);
                double tabled = liberty::interpolate(*table, slew, load) * time_unit;
                double ratio = bound_ratio(tabled, simulated, kRelative, kAbsolute);
                std::string klass = timing->timing_type + (kind == 0 ? " delay" : " transition");
                std::ostringstream where;
                where << cell_name << " " << related << " to " << pin.name
                      << (timing->when.empty() ? "" : " when " + timing->when) << " "
                      << characterise::table_name(kind * 2 + edge) << " at " << slew << " ns, " << load << " pF";
                worst[klass].offer(ratio, 100 * (tabled - simulated) / simulated, (tabled - simulated) * 1e12, where.str());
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
      << " transition over its side states, and each unconditional arc with those over every state. The bound is 5% or 2 ps, whichever is larger.\n\n"
      << "| arc class | points | worst error (%) | worst error (ps) | worst share of bound | where |\n|---|---|---|---|---|---|\n";
  for (const auto& [klass, w] : worst)
    out << "| " << klass << " | " << w.points << " | " << std::fixed << std::setprecision(2) << w.error_pct << " | "
        << w.error_ps << " | " << w.ratio << " | " << w.where << " |\n";
  out.unsetf(std::ios::floatfield);
  out << std::setprecision(6);

  out << "\n## max_capacitance\n\n"
      << "Each output drives its written max_capacitance at the fastest slew of the shipped template (" << limit_slew
      << " ns), in every side state of its combinational arcs and for both output edges, each from DC. The slower"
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

  out << "\nTransients run: " << bench.transients() - transients_before << ".\n";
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
  if (worst.empty()) {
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
