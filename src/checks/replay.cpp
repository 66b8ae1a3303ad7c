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
constexpr double kAbsolute = 2e-12;   // s

bool same_arc(const liberty::TimingArc& timing, const arcs::Arc& arc) {
  return timing.related_pin == arc.related_pin && timing.timing_type == arc.timing_type && timing.when == arc.when;
}

}  // namespace

int replay(characterise::Characteriser& characteriser, const std::string& netlist_path, const std::string& our_library,
           const std::vector<std::string>& cells, const std::string& report) {
  const auto library = liberty::read_library(our_library);
  const double time_unit = characteriser.header().time_unit_seconds;
  const double cap_unit = characteriser.header().capacitance_unit_farads;
  std::map<std::string, WorstPoint> worst;    // class -> worst point
  std::vector<std::string> misses;
  long transients_before = characteriser.transients();

  for (const auto& cell_name : cells) {
    const auto& cell = liberty::find_cell(library, cell_name);
    auto netlist_cell = netlist::read_cell(netlist_path, cell_name);
    auto discovery = arcs::discover(netlist_cell);

    for (const auto& pin : cell.pins) {
      // Group this output's timing arcs by related pin, as one grid serves a pin pair.
      std::map<std::string, std::vector<const liberty::TimingArc*>> by_related;
      for (const auto& timing : pin.timing) by_related[timing.related_pin].push_back(&timing);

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

        // Every side state of the pair
        std::vector<std::map<std::string, bool>> states;
        std::vector<bool> rises;
        for (const auto* arc : matched)
          for (std::size_t k = 0; k < arc->states.size(); ++k)
            if (std::find(states.begin(), states.end(), arc->states[k].values) == states.end()) {
              states.push_back(arc->states[k].values);
              rises.push_back(arc->on_rise.at(k).second == '1');
            }

        // Fresh points from the first table; every table of the pair shares its index
        const liberty::Table& reference = *timings.front()->cell_rise;
        for (const auto* timing : timings)
          for (const auto* table : {&timing->cell_rise, &timing->cell_fall, &timing->rise_transition, &timing->fall_transition})
            if (!*table || (*table)->index_1 != reference.index_1 || (*table)->index_2 != reference.index_2)
              throw Error(cell_name + ": tables of " + related + " to " + pin.name + " do not share one index");
        auto points = fresh_points(reference.index_1, reference.index_2);

        std::vector<characterise::Stimulus> stimuli;
        for (const auto& [slew, load] : points)
          for (std::size_t k = 0; k < states.size(); ++k) {
            characterise::Stimulus s;
            s.side = states[k];
            s.slew = slew * time_unit;
            s.load = load * cap_unit;
            s.output_rises_first = rises[k];
            double delay = 0, transition = 0;
            for (const auto* timing : timings) {
              delay = std::max({delay, liberty::interpolate(*timing->cell_rise, slew, load),
                                liberty::interpolate(*timing->cell_fall, slew, load)});
              transition = std::max({transition, liberty::interpolate(*timing->rise_transition, slew, load),
                                     liberty::interpolate(*timing->fall_transition, slew, load)});
            }
            characterise::plan_stimulus(s, delay * time_unit, transition * time_unit);
            stimuli.push_back(s);
          }
        std::vector<std::string> errors;
        auto results = characteriser.measure(cell_name, netlist_cell.ports, related, pin.name, stimuli, &errors);
        for (std::size_t k = 0; k < results.size(); ++k)
          if (!results[k]) {
            misses.push_back(cell_name + " " + related + " to " + pin.name + ": replay point could not be simulated: " +
                             (errors.empty() ? std::string("no result") : errors.front()));
            break;
          }
        if (std::any_of(results.begin(), results.end(), [](const auto& r) { return !r; })) continue;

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
            for (std::size_t member : members) member_edges.push_back(*results[p * states.size() + member]);
            const characterise::Edges worst_state = characterise::worst_edges(member_edges, member_edges);
            for (int edge = 0; edge < 2; ++edge) {
              double slowest = characterise::edge_value(worst_state, edge);
              double its_transition = characterise::edge_value(worst_state, 2 + edge);
              for (int kind = 0; kind < 2; ++kind) {
                const auto& table = kind == 0 ? (edge == 0 ? timing->cell_rise : timing->cell_fall)
                                              : (edge == 0 ? timing->rise_transition : timing->fall_transition);
                double simulated = kind == 0 ? slowest : its_transition;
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
    }
  }

  // REPORT
  std::ostringstream out;
  out << "# Unseen-point replay, " << characteriser.header().nom_voltage << " V\n\n"
      << "Generated by `probearc replay` on " << our_library << " for";
  for (const auto& cell : cells) out << " " << cell;
  out << ". Every table is replayed in ngspice at one fresh point per grid cell, a third of the way across it in both"
      << " axes, which refinement never simulates. Each when arc is compared with the largest delay and the largest"
      << " transition over its side states, and each unconditional arc with those over every state. The bound is 5% or 2 ps, whichever is larger.\n\n"
      << "| arc class | points | worst error (%) | worst error (ps) | worst share of bound | where |\n|---|---|---|---|---|---|\n";
  for (const auto& [klass, w] : worst)
    out << "| " << klass << " | " << w.points << " | " << std::fixed << std::setprecision(2) << w.error_pct << " | "
        << w.error_ps << " | " << w.ratio << " | " << w.where << " |\n";
  out << "\nTransients run: " << characteriser.transients() - transients_before << ".\n\n";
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
  return misses.empty() ? 0 : 1;
}

}  // namespace probearc::checks
