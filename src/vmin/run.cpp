#include <atomic>
#include <chrono>
#include <cmath>
#include <exception>
#include <filesystem>
#include <fstream>
#include <memory>
#include <mutex>
#include <sstream>
#include <thread>

#include "arcs/discovery.hpp"
#include "common/error.hpp"
#include "common/pdk.hpp"
#include "switchlevel/model.hpp"
#include "vmin/judgements.hpp"
#include "vmin/vmin.hpp"

namespace probearc::vmin {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

std::string number(double value) { return spice::deck_number(value); }

const ArcPlan& plan_of(const CellPlan& plan, const ArcResult& result) {
  for (const auto& candidate : plan.arcs) {
    if (candidate.arc.related_pin == result.related_pin && candidate.arc.output == result.output &&
        candidate.arc.when == result.when && candidate.arc.timing_type == result.timing_type)
      return candidate;
  }
  throw Error(plan.cell + ": " + result.related_pin + " to " + result.output + " is not an arc of the plan");
}

Search guarded(const std::function<Search()>& search) {
  try {
    return search();
  } catch (const std::exception& error) {
    Search failed;
    failed.problem = std::string("the judge could not run: ") + error.what();
    return failed;
  }
}

// TRANSIENT CHECK
TransientCheck transient_check(const Corner& corner, const netlist::Cell& cell, const CellPlan& plan,
                               const ArcResult& result, Judgements& judgements, spice::Runner& runner,
                               const Options& options, int worker) {
  const ArcPlan* arc = &plan_of(plan, result);

  // The deciding check's side state, with the related pin starting low
  std::uint32_t related = 0;
  for (std::size_t bit = 0; bit < plan.inputs.size(); ++bit) {
    if (plan.inputs[bit] == arc->arc.related_pin) related = 1U << bit;
  }
  const Check* deciding = nullptr;
  Values low = judgements.at(result.first.low);
  for (std::size_t index : arc->checks) {
    if (!judge_check(plan.checks[index], result.first.low, low).pass) {
      deciding = &plan.checks[index];
      break;
    }
  }
  if (!deciding) throw Error(cell.name + ": no check of " + result.related_pin + " to " + result.output + " fails at its lower end");
  std::uint32_t side = deciding->vector & ~related;

  const Check* pair[2] = {nullptr, nullptr};
  for (std::size_t index : arc->checks) {
    const Check& check = plan.checks[index];
    if ((check.vector & ~related) == side) pair[(check.vector & related) ? 1 : 0] = &check;
  }
  if (!pair[0] || !pair[1] || pair[0]->expected == 'Z' || pair[1]->expected == 'Z')
    throw Error(cell.name + ": the transient check needs a driven output at both levels of the related pin");

  TransientCheck check;
  check.arc = result.related_pin + " to " + result.output + (result.when.empty() ? "" : " when " + result.when);
  check.side = side_text(plan, arc->arc, side);
  check.low = result.first.low;
  check.high = result.first.high;
  auto dc_pass = [&](double vdd) {
    Values values = judgements.at(vdd);
    return judge_check(*pair[0], vdd, values).pass && judge_check(*pair[1], vdd, values).pass;
  };
  check.dc_low_pass = dc_pass(check.low);
  check.dc_high_pass = dc_pass(check.high);

  // DECKS
  std::string sides, ports;
  for (std::size_t bit = 0; bit < plan.inputs.size(); ++bit) {
    const std::string& pin = plan.inputs[bit];
    if (pin == result.related_pin) continue;
    sides += "B" + pin + " " + pin + " 0 V = v(vdd) * " + ((side >> bit) & 1U ? "1" : "0") + "\n";
  }
  for (const auto& port : plan.ports) {
    if (port == plan.supply) ports += " vdd";
    else if (port == plan.ground) ports += " vss";
    else ports += " " + port;
  }
  std::string point_label = options.decks_dir + "/vmin_transient_point.ctl";
  std::string point_template = spice::read_template(point_label);
  std::string label = options.decks_dir + "/vmin_transient.sp";
  std::string deck_template = spice::read_template(label);
  auto run_hold = [&](double hold) {
    double rise_start = hold, rise_end = hold + kRamp, fall_start = 2 * hold + kRamp, fall_end = 2 * hold + 2 * kRamp;
    double last = 3 * hold + 2 * kRamp, stop = last + kRamp, step = hold / 1000;
    spice::Deck deck;
    deck.name = "vmin_transient_" + cell.name + "_" + corner.name + "_" + std::to_string(std::lround(hold * 1e6)) + "us";
    std::string points;
    for (double vdd : {check.low, check.high}) {
      spice::Point point;
      point.tag = vdd == check.low ? "low" : "high";
      point.results = {"level_first", "level_second", "level_third"};
      point.expected["vdd"] = vdd;
      points += spice::render(point_template,
                              {{"tag", point.tag}, {"vdd", number(vdd)}, {"output", result.output},
                               {"step", number(step)}, {"stop", number(stop)}, {"rise_start", number(rise_start)},
                               {"fall_start", number(fall_start)}, {"last", number(last)}},
                              point_label);
      deck.points.push_back(point);
    }
    deck.text = spice::render(deck_template,
                              {{"cell", cell.name},
                               {"related", result.related_pin},
                               {"output", result.output},
                               {"corner", corner.name},
                               {"hold", number(hold)},
                               {"models", corner.section + ".lib"},
                               {"netlist", options.netlist},
                               {"temperature", number(corner.temperature)},
                               {"vdd", number(corner.vdd)},
                               {"rise_start", number(rise_start)},
                               {"rise_end", number(rise_end)},
                               {"fall_start", number(fall_start)},
                               {"fall_end", number(fall_end)},
                               {"stop", number(stop)},
                               {"side_sources", sides},
                               {"ports", ports},
                               {"points", points}},
                              label);
    deck.reads = {options.netlist};
    auto outcome = runner.run(deck, worker);

    TransientRun run;
    run.hold = hold;
    for (std::size_t p = 0; p < 2; ++p) {
      const auto& point = outcome.points.at(p);
      if (!point.ok) throw Error(point.error);
      std::vector<double> levels{point.values.at("level_first"), point.values.at("level_second"),
                                 point.values.at("level_third")};
      double vdd = p == 0 ? check.low : check.high;
      char expected[3] = {pair[0]->expected, pair[1]->expected, pair[0]->expected};
      bool pass = true;
      for (int k = 0; k < 3; ++k) {
        double rail = expected[k] == '1' ? vdd : 0.0;
        pass = pass && std::fabs(levels[k] - rail) <= kLevelShare * vdd;
      }
      (p == 0 ? run.low_levels : run.high_levels) = levels;
      (p == 0 ? run.low_pass : run.high_pass) = pass;
    }
    return run;
  };
  check.settling = run_hold(kSettlingHold);
  check.verdict = run_hold(kVerdictHold);
  return check;
}

DisableCheck disable_check(const Corner& corner, const netlist::Cell& cell, const CellPlan& plan,
                           const ArcResult& result, Judgements& judgements, spice::Runner& runner, const Options& options,
                           int worker) {
  const ArcPlan* arc = &plan_of(plan, result);

  // The disabled check that failed at the lower end, or the first one
  const Check* check = nullptr;
  Values low = judgements.at(result.first.low);
  for (std::size_t index : arc->checks) {
    const Check& candidate = plan.checks[index];
    if (candidate.expected != 'Z') continue;
    if (!check) check = &candidate;
    if (!judge_check(candidate, result.first.low, low).pass) {
      check = &candidate;
      break;
    }
  }
  if (!check) throw Error(cell.name + ": " + result.related_pin + " to " + result.output + " has no disabled state");
  const Probe& enabled = plan.probes.at(check->enabled);

  DisableCheck outcome;
  outcome.arc = result.related_pin + " to " + result.output + " (" + result.timing_type + ")";
  outcome.side = side_text(plan, arc->arc, check->vector);
  outcome.low = result.first.low;
  outcome.high = result.first.high;
  Outcome at_low = judge_check(*check, outcome.low, judgements.at(outcome.low));
  Outcome at_high = judge_check(*check, outcome.high, judgements.at(outcome.high));
  outcome.dc_low_pass = at_low.pass;
  outcome.dc_high_pass = at_high.pass;
  outcome.dc_low_share = at_low.value;
  outcome.dc_high_share = at_high.value;

  // DECK
  auto copy = [&](const std::string& name, std::uint32_t vector, const std::string& rail, const std::string& ammeter) {
    std::string text, ports;
    for (std::size_t bit = 0; bit < plan.inputs.size(); ++bit)
      text += "B" + name + "_" + plan.inputs[bit] + " " + name + "_" + plan.inputs[bit] + " 0 V = v(vdd) * " +
              ((vector >> bit) & 1U ? "1" : "0") + "\n";
    for (const auto& port : plan.ports) {
      if (port == plan.supply) ports += " vdd";
      else if (port == plan.ground) ports += " vss";
      else ports += " " + name + "_" + port;
    }
    text += "X" + name + ports + " " + plan.cell + "\n";
    text += ammeter + " " + name + "_" + result.output + " " + rail + " 0\n";
    return text;
  };
  std::string point_label = options.decks_dir + "/vmin_disable_point.ctl";
  std::string point_template = spice::read_template(point_label);
  spice::Deck deck;
  deck.name = "vmin_disable_" + cell.name + "_" + corner.name;
  std::string points;
  for (double vdd : {outcome.low, outcome.high}) {
    spice::Point point;
    point.tag = vdd == outcome.low ? "low" : "high";
    point.results = {"enabled", "held_low", "held_high"};
    point.expected["vdd"] = vdd;
    points += spice::render(point_template, {{"tag", point.tag}, {"vdd", number(vdd)}}, point_label);
    deck.points.push_back(point);
  }
  std::string label = options.decks_dir + "/vmin_disable.sp";
  deck.text = spice::render(spice::read_template(label),
                            {{"cell", cell.name},
                             {"related", result.related_pin},
                             {"output", result.output},
                             {"corner", corner.name},
                             {"models", corner.section + ".lib"},
                             {"netlist", options.netlist},
                             {"temperature", number(corner.temperature)},
                             {"vdd", number(corner.vdd)},
                             {"enabled", copy("ce", enabled.vector, enabled.role == Role::hold_low ? "0" : "vdd", "VAE")},
                             {"disabled_low", copy("cdl", check->vector, "0", "VAL")},
                             {"disabled_high", copy("cdh", check->vector, "vdd", "VAH")},
                             {"points", points}},
                            label);
  deck.reads = {options.netlist};
  auto run = runner.run(deck, worker);
  for (std::size_t p = 0; p < 2; ++p) {
    const auto& point = run.points.at(p);
    if (!point.ok) throw Error(point.error);
    double enabled_current = std::fabs(point.values.at("enabled"));
    double worst = std::max(std::fabs(point.values.at("held_low")), std::fabs(point.values.at("held_high")));
    double share = enabled_current > 0 ? worst / enabled_current : INFINITY;
    (p == 0 ? outcome.low_share : outcome.high_share) = share;
    (p == 0 ? outcome.low_pass : outcome.high_pass) = worst < kDisabledShare * enabled_current;
  }
  return outcome;
}

}  // namespace

CellResult run_cell(const Corner& corner, const netlist::Cell& cell, const Options& options, int worker) {
  auto start = std::chrono::steady_clock::now();
  switchlevel::Model model(cell);
  arcs::Discovery discovery = arcs::discover(model);
  CellPlan plan = plan_cell(model, discovery, cell);

  spice::Setup setup;
  setup.run_root = options.out_dir + "/runs/vmin/" + corner.name;
  if (options.cache) setup.cache_dir = options.out_dir + "/cache";
  setup.workers = options.workers;
  setup.folder_files[corner.section + ".lib"] = spice::library_section(kit_mos_library(), corner.section);
  spice::Runner runner(setup);

  spice::Deck deck;
  deck.name = "vmin_" + cell.name + "_" + corner.name;
  std::string label = options.decks_dir + "/vmin.sp";
  deck.text = spice::render(spice::read_template(label),
                            {{"cell", cell.name},
                             {"corner", corner.name},
                             {"models", corner.section + ".lib"},
                             {"netlist", options.netlist},
                             {"temperature", number(corner.temperature)},
                             {"vdd", number(corner.vdd)},
                             {"probes", probe_lines(plan)}},
                            label);
  deck.reads = {options.netlist};
  Judgements judgements(runner, deck, plan, options.cache, worker);

  CellResult result;
  result.cell = cell.name;
  result.corner = corner.name;
  for (const auto& arc : plan.arcs) {
    Judge judge = [&](double vdd) { return arc_passes(plan, arc, vdd, judgements); };
    ArcResult entry;
    entry.related_pin = arc.arc.related_pin;
    entry.output = arc.arc.output;
    entry.timing_type = arc.arc.timing_type;
    entry.when = arc.arc.when;
    entry.first = guarded([&] {
      Search search = bisect(judge, kLowest, corner.vdd);
      check_above(judge, search, corner.vdd, kAboveChecks);
      return search;
    });
    entry.repeat = guarded([&] { return repeat_search(judge, kLowest, corner.vdd); });
    entry.agrees = repeat_agrees(entry.first, entry.repeat);

    if (entry.first.found()) {
      Values low = judgements.at(entry.first.low);
      for (std::size_t index : arc.checks) {
        const Check& check = plan.checks[index];
        Outcome outcome = judge_check(check, entry.first.low, low);
        if (outcome.pass) continue;
        entry.deciding_side = side_text(plan, arc.arc, check.vector);
        entry.deciding_vector = vector_text(plan, check.vector);
        entry.deciding_level = check.expected;
        entry.deciding_value = outcome.value;
        entry.deciding_why = outcome.why;
        break;
      }
    }
    result.arcs.push_back(entry);
  }

  // One combinational arc per cell, the one with the highest Vmin
  const ArcResult* chosen = nullptr;
  for (const auto& entry : result.arcs) {
    if (entry.timing_type != "combinational" || !entry.first.found()) continue;
    if (!chosen || entry.first.vmin() > chosen->first.vmin()) chosen = &entry;
  }
  if (chosen) {
    result.transient = transient_check(corner, cell, plan, *chosen, judgements, runner, options, worker);
    result.has_transient = true;
  }
  // The three_state_disable arc with the highest Vmin
  const ArcResult* disable = nullptr;
  for (const auto& entry : result.arcs) {
    if (entry.timing_type != "three_state_disable" || !entry.first.found()) continue;
    if (!disable || entry.first.vmin() > disable->first.vmin()) disable = &entry;
  }
  if (disable) {
    result.disable = disable_check(corner, cell, plan, *disable, judgements, runner, options, worker);
    result.has_disable = true;
  }
  judgements.save();
  result.queries = judgements.queries();
  result.queries_run = judgements.run();
  result.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  return result;
}

std::vector<CellResult> run_cells(const Corner& corner, const std::vector<netlist::Cell>& cells,
                                  const Options& options) {
  std::vector<CellResult> results(cells.size());
  std::atomic<std::size_t> next{0};
  std::exception_ptr failure;
  std::mutex guard;
  auto work = [&](int worker) {
    while (true) {
      std::size_t index = next++;
      if (index >= cells.size()) return;
      try {
        results[index] = run_cell(corner, cells[index], options, worker);
      } catch (...) {
        std::lock_guard<std::mutex> lock(guard);
        if (!failure) failure = std::current_exception();
        return;
      }
    }
  };
  int count = static_cast<int>(std::min<std::size_t>(options.workers, cells.size()));
  std::vector<std::thread> threads;
  for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
  for (auto& thread : threads) thread.join();
  if (failure) std::rethrow_exception(failure);
  return results;
}

}  // namespace probearc::vmin
