#include <algorithm>
#include <cstdio>
#include <sstream>

#include "common/error.hpp"
#include "vmin/vmin.hpp"

namespace probearc::vmin {

using nlohmann::json;

namespace {

std::string millivolts(double volts) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f", 1000 * volts);
  return text;
}

std::string seconds(double value) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f", value);
  return text;
}

std::string hold_text(double hold) {
  char text[32];
  if (hold >= 1e-3) std::snprintf(text, sizeof text, "%g ms", hold * 1e3);
  else std::snprintf(text, sizeof text, "%g us", hold * 1e6);
  return text;
}

json search_json(const Search& search) {
  json steps = json::array();
  for (const auto& step : search.steps) steps.push_back({step.vdd, step.pass});
  return {{"first_low", search.first_low}, {"first_high", search.first_high}, {"low", search.low},
          {"high", search.high}, {"problem", search.problem}, {"steps", steps}};
}

Search search_from(const json& j) {
  Search search;
  search.first_low = j.at("first_low");
  search.first_high = j.at("first_high");
  search.low = j.at("low");
  search.high = j.at("high");
  search.problem = j.at("problem");
  for (const auto& step : j.at("steps")) search.steps.push_back({step.at(0), step.at(1)});
  return search;
}

json run_json(const TransientRun& run) {
  return {{"hold", run.hold},         {"low_levels", run.low_levels}, {"high_levels", run.high_levels},
          {"low_pass", run.low_pass}, {"high_pass", run.high_pass}};
}

TransientRun run_from(const json& j) {
  TransientRun run;
  run.hold = j.at("hold");
  run.low_levels = j.at("low_levels").get<std::vector<double>>();
  run.high_levels = j.at("high_levels").get<std::vector<double>>();
  run.low_pass = j.at("low_pass");
  run.high_pass = j.at("high_pass");
  return run;
}

std::string arc_name(const ArcResult& arc) {
  std::string text = arc.related_pin + " to " + arc.output;
  if (arc.timing_type != "combinational") text += " (" + arc.timing_type + ")";
  if (!arc.when.empty()) text += " when " + arc.when;
  return text;
}

}  // namespace

json to_json(const CellResult& result) {
  json arcs = json::array();
  for (const auto& arc : result.arcs) {
    arcs.push_back({{"related_pin", arc.related_pin}, {"output", arc.output}, {"timing_type", arc.timing_type},
                    {"when", arc.when}, {"first", search_json(arc.first)}, {"repeat", search_json(arc.repeat)},
                    {"agrees", arc.agrees}, {"deciding_side", arc.deciding_side},
                    {"deciding_vector", arc.deciding_vector}, {"deciding_why", arc.deciding_why},
                    {"deciding_level", std::string(1, arc.deciding_level)}, {"deciding_value", arc.deciding_value}});
  }
  json out = {{"cell", result.cell}, {"corner", result.corner}, {"arcs", arcs}, {"queries", result.queries},
              {"queries_run", result.queries_run}, {"seconds", result.seconds}, {"has_transient", result.has_transient}};
  if (result.has_transient) {
    const auto& t = result.transient;
    out["transient"] = {{"arc", t.arc},
                        {"side", t.side},
                        {"low", t.low},
                        {"high", t.high},
                        {"dc_low_pass", t.dc_low_pass},
                        {"dc_high_pass", t.dc_high_pass},
                        {"verdict", run_json(t.verdict)},
                        {"settling", run_json(t.settling)}};
  }
  out["has_disable"] = result.has_disable;
  if (result.has_disable) {
    const auto& d = result.disable;
    out["disable"] = {{"arc", d.arc},           {"side", d.side},           {"low", d.low},
                      {"high", d.high},         {"low_share", d.low_share}, {"high_share", d.high_share},
                      {"low_pass", d.low_pass}, {"high_pass", d.high_pass}, {"dc_low_pass", d.dc_low_pass},
                      {"dc_high_pass", d.dc_high_pass}, {"dc_low_share", d.dc_low_share},
                      {"dc_high_share", d.dc_high_share}};
  }
  return out;
}

CellResult cell_result_from_json(const json& j) {
  CellResult result;
  result.cell = j.at("cell");
  result.corner = j.at("corner");
  for (const auto& a : j.at("arcs")) {
    ArcResult arc;
    arc.related_pin = a.at("related_pin");
    arc.output = a.at("output");
    arc.timing_type = a.at("timing_type");
    arc.when = a.at("when");
    arc.first = search_from(a.at("first"));
    arc.repeat = search_from(a.at("repeat"));
    arc.agrees = a.at("agrees");
    arc.deciding_side = a.at("deciding_side");
    arc.deciding_vector = a.at("deciding_vector");
    arc.deciding_why = a.at("deciding_why");
    std::string level = a.at("deciding_level");
    arc.deciding_level = level.empty() ? '?' : level[0];
    arc.deciding_value = a.at("deciding_value");
    result.arcs.push_back(arc);
  }
  result.queries = j.at("queries");
  result.queries_run = j.at("queries_run");
  result.seconds = j.at("seconds");
  result.has_transient = j.at("has_transient");
  if (result.has_transient) {
    const auto& t = j.at("transient");
    auto& check = result.transient;
    check.arc = t.at("arc");
    check.side = t.at("side");
    check.low = t.at("low");
    check.high = t.at("high");
    check.verdict = run_from(t.at("verdict"));
    check.settling = run_from(t.at("settling"));
    check.dc_low_pass = t.at("dc_low_pass");
    check.dc_high_pass = t.at("dc_high_pass");
  }
  result.has_disable = j.value("has_disable", false);
  if (result.has_disable) {
    const auto& d = j.at("disable");
    auto& check = result.disable;
    check.arc = d.at("arc");
    check.side = d.at("side");
    check.low = d.at("low");
    check.high = d.at("high");
    check.low_share = d.at("low_share");
    check.high_share = d.at("high_share");
    check.low_pass = d.at("low_pass");
    check.high_pass = d.at("high_pass");
    check.dc_low_pass = d.at("dc_low_pass");
    check.dc_high_pass = d.at("dc_high_pass");
    check.dc_low_share = d.at("dc_low_share");
    check.dc_high_share = d.at("dc_high_share");
  }
  return result;
}

std::vector<std::string> misses(const CellResult& result) {
  std::vector<std::string> found;
  for (const auto& arc : result.arcs) {
    std::string name = result.cell + " " + arc_name(arc) + " at " + result.corner;
    if (!arc.first.found()) found.push_back(name + ": " + arc.first.problem);
    if (!arc.repeat.found()) found.push_back(name + ": repeat " + arc.repeat.problem);
    if (arc.first.found() && arc.repeat.found() && !arc.agrees)
      found.push_back(name + ": repeat gives " + millivolts(arc.repeat.vmin()) + " mV against " +
                      millivolts(arc.first.vmin()) + " mV");
  }
  if (!result.has_transient) found.push_back(result.cell + " at " + result.corner + ": no combinational arc for the transient check");
  else if (!result.transient.judged())
    found.push_back(result.cell + " at " + result.corner + ": the transient check of " + result.transient.arc +
                    " has no complete " + hold_text(kVerdictHold) + " run");
  else if (!result.transient.agrees())
    found.push_back(result.cell + " at " + result.corner + ": the transient of " + result.transient.arc + " with " +
                    hold_text(kVerdictHold) + " holds does not give the DC verdict at both ends of its bracket");
  if (result.has_disable && !result.disable.agrees())
    found.push_back(result.cell + " at " + result.corner + ": the disable check of " + result.disable.arc +
                    " does not give the session's share within 1% at both ends of its bracket");
  return found;
}

std::string report(const std::string& corner, const std::vector<CellResult>& results, const std::string& run) {
  std::ostringstream out;
  out << "# Vmin at " << corner << "\n\n";
  out << "Generated by `probearc vmin` from " << run << ".\n\n";
  out << "Vmin of an arc is the lowest VDD at which its output settles at DC within 10% of the rail that the function "
         "gives, in every side state that sensitises it and with the related pin at each rail. A disabled output is "
         "held at each rail and must draw less than 10% of the enabled driver's current into the opposite rail. Each "
         "judgement is one operating point of one copy of the cell, its inputs tied to the supply node through level "
         "sources and a three-state output switched to its hold source through a resistor, in one ngspice session "
         "per cell that sets the levels and VDD with `alter`. The search halves "
         "[50 mV, VDD] until the bracket is 2 mV wide; the Vmin is its upper end. The repeat starts from "
         "[50 mV, VDD less a third of the range] and must agree within 5 mV. After the search, eight evenly spaced "
         "voltages from the Vmin to VDD must pass too.\n\n";

  // WORST PER CELL
  out << "## Worst arc per cell\n\n| cell | arcs | worst Vmin (mV) | arc | repeat (mV) | operating points (run) | seconds |\n"
         "|---|---|---|---|---|---|---|\n";
  for (const auto& result : results) {
    const ArcResult* worst = nullptr;
    for (const auto& arc : result.arcs) {
      if (arc.first.found() && (!worst || arc.first.vmin() > worst->first.vmin())) worst = &arc;
    }
    out << "| " << result.cell << " | " << result.arcs.size() << " | "
        << (worst ? millivolts(worst->first.vmin()) : "none") << " | " << (worst ? arc_name(*worst) : "") << " | "
        << (worst && worst->repeat.found() ? millivolts(worst->repeat.vmin()) : "none") << " | " << result.queries
        << " (" << result.queries_run << ") | " << seconds(result.seconds) << " |\n";
  }

  // EVERY ARC
  out << "\n## Every arc\n\n| cell | arc | Vmin (mV) | bracket (mV) | repeat (mV) | difference (mV) | deciding side state | "
         "output level | at the lower end |\n|---|---|---|---|---|---|---|---|---|\n";
  for (const auto& result : results) {
    for (const auto& arc : result.arcs) {
      out << "| " << result.cell << " | " << arc_name(arc) << " | ";
      if (!arc.first.found()) {
        out << "none: " << arc.first.problem << " | " << millivolts(arc.first.low) << " to " << millivolts(arc.first.high)
            << " | | | | | |\n";
        continue;
      }
      out << millivolts(arc.first.vmin()) << " | " << millivolts(arc.first.low) << " to " << millivolts(arc.first.high)
          << " | " << (arc.repeat.found() ? millivolts(arc.repeat.vmin()) : "none: " + arc.repeat.problem) << " | "
          << (arc.repeat.found() ? millivolts(arc.repeat.vmin() - arc.first.vmin()) : "") << " | " << arc.deciding_side
          << " | " << arc.deciding_level << " | " << arc.deciding_why << " |\n";
    }
  }

  // TRANSIENT
  out << "\n## Transient check\n\nOne combinational arc per cell (its highest Vmin) is run again as a transient with "
         "1 us ramps of the related pin, in the side state that decided its lower end. The related pin rises after "
         "the first hold and falls after the second, and the output is read at the end of each of the three holds. "
         "The run with " << hold_text(kVerdictHold) << " holds is the verdict. Its levels are judged by the same 10% "
         "rule and must give the DC verdict at both ends of the final bracket. The levels after "
         << hold_text(kSettlingHold) << " holds are given beside it as the settling figure and are not judged, "
         "because near Vmin the output still moves after " << hold_text(kSettlingHold) << ".\n\n"
         "| cell | arc | side state | lower end (mV) | levels after " << hold_text(kVerdictHold) << " (mV) | "
         "DC / transient | upper end (mV) | levels after " << hold_text(kVerdictHold) << " (mV) | DC / transient | "
         "lower end after " << hold_text(kSettlingHold) << " (mV) | upper end after " << hold_text(kSettlingHold)
      << " (mV) |\n|---|---|---|---|---|---|---|---|---|---|---|\n";
  auto levels = [](const std::vector<double>& values) {
    std::string text;
    for (double value : values) text += (text.empty() ? "" : ", ") + millivolts(value);
    return text.empty() ? std::string("none") : text;
  };
  auto verdict = [](bool pass) { return pass ? std::string("pass") : std::string("fail"); };
  for (const auto& result : results) {
    if (!result.has_transient) {
      out << "| " << result.cell << " | none | | | | | | | | | |\n";
      continue;
    }
    const auto& t = result.transient;
    std::string low_verdict = t.judged() ? verdict(t.verdict.low_pass) : "none";
    std::string high_verdict = t.judged() ? verdict(t.verdict.high_pass) : "none";
    out << "| " << result.cell << " | " << t.arc << " | " << t.side << " | " << millivolts(t.low) << " | "
        << levels(t.verdict.low_levels) << " | " << verdict(t.dc_low_pass) << " / " << low_verdict << " | "
        << millivolts(t.high) << " | " << levels(t.verdict.high_levels) << " | " << verdict(t.dc_high_pass) << " / "
        << high_verdict << " | " << levels(t.settling.low_levels) << " | " << levels(t.settling.high_levels) << " |\n";
  }

  // DISABLE CHECK
  bool any_disable = false;
  for (const auto& result : results) any_disable = any_disable || result.has_disable;
  if (any_disable) {
    out << "\n## Disable check\n\nThe three_state_disable arc with the highest Vmin of each three-state cell is judged "
           "again at both ends of its bracket by a batch deck of its own: an enabled copy held at the rail that it "
           "does not drive, and two disabled copies held at ground and at VDD by ideal sources. The share is the "
           "larger disabled current over the enabled one, which must stay under 10%. Both shares must agree with the "
           "session's within 1%; the verdicts are shown, but at the bracket ends the share lies so close to 10% that "
           "the sixth printed digit decides them.\n\n"
           "| cell | arc | side state | lower end (mV) | share, session / check | verdict, session / check | upper end "
           "(mV) | share, session / check | verdict, session / check |\n|---|---|---|---|---|---|---|---|---|\n";
    auto verdict = [](bool pass) { return pass ? std::string("pass") : std::string("fail"); };
    for (const auto& result : results) {
      if (!result.has_disable) continue;
      const auto& d = result.disable;
      char low_share[64], high_share[64];
      std::snprintf(low_share, sizeof low_share, "%.3f%% / %.3f%%", 100 * d.dc_low_share, 100 * d.low_share);
      std::snprintf(high_share, sizeof high_share, "%.3f%% / %.3f%%", 100 * d.dc_high_share, 100 * d.high_share);
      out << "| " << result.cell << " | " << d.arc << " | " << d.side << " | " << millivolts(d.low) << " | " << low_share
          << " | " << verdict(d.dc_low_pass) << " / " << verdict(d.low_pass) << " | " << millivolts(d.high) << " | "
          << high_share << " | " << verdict(d.dc_high_pass) << " / " << verdict(d.high_pass) << " |\n";
    }
  }

  // MISSES
  std::vector<std::string> all;
  for (const auto& result : results) {
    auto found = misses(result);
    all.insert(all.end(), found.begin(), found.end());
  }
  out << "\n## Misses\n\n";
  if (all.empty()) out << "None.\n";
  for (const auto& miss : all) out << "- " << miss << "\n";
  return out.str();
}

}  // namespace probearc::vmin
