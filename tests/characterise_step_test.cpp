#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include <gtest/gtest.h>
#include <unistd.h>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "netlist/netlist.hpp"

namespace fs = std::filesystem;
using namespace probearc;
using namespace probearc::characterise;

namespace {

const std::string source = PROBEARC_SOURCE_DIR;
const std::string cell_name = "sg13g2_mux4_1";

// CORNERS
// The grid corners where a step set by the input ramp would be furthest off:
// the fastest template slew with the cell's max_capacitance, and the slowest
// slew with the smallest load.
struct GridCorner {
  const char* name;
  double slew, load;
  double guess_delay, guess_transition;   // s, plan of the first run only
};
const GridCorner fast_heavy{"18.6 ps and 0.6241 pF", 18.6e-12, 0.6241e-12, 1.5e-9, 2e-9};
const GridCorner slow_light{"2.5074 ns and 1 fF", 2.5074e-9, 1e-15, 400e-12, 100e-12};

// REPRESENTATIVES
// S1 to X measured the most state edges of mux4_1 (1878 on an 8 by 8 grid).
// Its grid is refined on the first rise state and the first fall state of its
// unconditional arc, each on its own edge.
struct Representative {
  const char* name;
  std::map<std::string, bool> side;
  bool rises_with_input;
  bool output_rises;
};
const Representative rising{"X rise", {{"A0", false}, {"A1", false}, {"A2", false}, {"A3", true}, {"S0", true}}, true, true};
const Representative falling{"X fall", {{"A0", true}, {"A1", false}, {"A2", false}, {"A3", false}, {"S0", false}}, false, false};

fs::path scratch(const std::string& name) {
  fs::path folder = fs::temp_directory_path() / ("probearc_step_" + name + "_" + std::to_string(::getpid()));
  fs::remove_all(folder);
  fs::create_directories(folder);
  return folder;
}

// One session per transient, so the two workers share the slow runs
Characteriser characteriser_in(const fs::path& folder) {
  Options options;
  options.netlist = netlist::default_netlist_path();
  options.decks_dir = source + "/decks";
  options.out_dir = folder.string();
  options.workers = 2;
  options.points_per_deck = 1;
  return Characteriser(corner_named("tt"), options);
}

Stimulus stimulus_for(const Representative& state, const GridCorner& corner) {
  Stimulus s;
  s.side = state.side;
  s.slew = corner.slew;
  s.load = corner.load;
  s.rises_with_input = state.rises_with_input;
  return s;
}

// As the grid plans a state from its screening values, both edges: the window
// from the slower and the step from the faster. At a corner those values are
// the corner's own. The grid keeps its screening runs at the corners, whose
// step comes from the drive probe instead, so the plan checked here is the
// one of the points next to a corner.
void plan_from(Stimulus& s, const Edges& expected) {
  plan_stimulus(s, std::fmax(expected.cell_rise, expected.cell_fall),
                std::fmax(expected.rise_transition, expected.fall_transition));
  s.max_step = step_limit(std::fmin(expected.cell_rise, expected.cell_fall),
                          std::fmin(expected.rise_transition, expected.fall_transition));
}

// The step's share of the 5% or 2 ps bound is 0.2 of its 5, so 0.2% of the
// value, or 0.08 ps where the bound is 2 ps (values under 40 ps)
double step_share(double reference) { return std::max(0.002 * std::fabs(reference), 0.08e-12); }

double delay_of(const Edges& edges, bool output_rises) { return output_rises ? edges.cell_rise : edges.cell_fall; }
double transition_of(const Edges& edges, bool output_rises) {
  return output_rises ? edges.rise_transition : edges.fall_transition;
}

std::vector<Edges> measure_all(Characteriser& characteriser, const std::vector<Stimulus>& stimuli) {
  auto cell = netlist::read_cell(netlist::default_netlist_path(), cell_name);
  std::vector<std::string> errors;
  auto results = characteriser.measure(cell_name, cell.ports, "S1", "X", stimuli, &errors);
  std::vector<Edges> edges;
  for (std::size_t k = 0; k < results.size(); ++k) {
    if (!results[k]) throw Error("transient " + std::to_string(k) + " failed: " +
                                 (errors.empty() ? std::string("no result") : errors.front()));
    edges.push_back(*results[k]);
  }
  return edges;
}

// Both edges of each representative at each corner, as screening runs them,
// give the expected values that the grid plans its step from. The first run
// plans from a rough guess of the corner.
std::map<std::pair<const Representative*, const GridCorner*>, Edges> first_run(
    Characteriser& characteriser, const std::vector<const Representative*>& states, const std::vector<const GridCorner*>& corners) {
  std::vector<Stimulus> stimuli;
  std::vector<std::pair<const Representative*, const GridCorner*>> keys;
  for (const auto* corner : corners)
    for (const auto* state : states) {
      Stimulus s = stimulus_for(*state, *corner);
      plan_stimulus(s, corner->guess_delay, corner->guess_transition);
      stimuli.push_back(s);
      keys.push_back({state, corner});
    }
  auto edges = measure_all(characteriser, stimuli);
  std::map<std::pair<const Representative*, const GridCorner*>, Edges> expected;
  for (std::size_t k = 0; k < keys.size(); ++k) expected[keys[k]] = edges[k];
  return expected;
}

struct Case {
  const Representative* state;
  const GridCorner* corner;
  double step = 0;
  Edges reference, tried;
};

// Each representative's own edge at the planned step times scale and at a
// tenth of the planned step
std::vector<Case> run_against_tenth(Characteriser& characteriser, const std::vector<const Representative*>& states,
                                    const std::vector<const GridCorner*>& corners, double scale) {
  auto expected = first_run(characteriser, states, corners);
  std::vector<Case> cases;
  std::vector<Stimulus> stimuli;
  for (const auto* corner : corners)
    for (const auto* state : states) {
      Stimulus s = stimulus_for(*state, *corner);
      plan_from(s, expected.at({state, corner}));
      s.rise = state->output_rises;
      s.fall = !state->output_rises;
      cases.push_back({state, corner, s.max_step, {}, {}});
      Stimulus fine = s;
      fine.max_step = s.max_step / 10;
      s.max_step *= scale;
      stimuli.push_back(fine);
      stimuli.push_back(s);
    }

  // Slowest runs first, so the two workers finish together
  std::vector<std::size_t> order(stimuli.size());
  for (std::size_t k = 0; k < order.size(); ++k) order[k] = k;
  auto cost = [&](std::size_t k) { return (stimuli[k].slew + stimuli[k].window) / stimuli[k].max_step; };
  std::stable_sort(order.begin(), order.end(), [&](std::size_t a, std::size_t b) { return cost(a) > cost(b); });
  std::vector<Stimulus> sorted;
  for (std::size_t k : order) sorted.push_back(stimuli[k]);
  auto edges = measure_all(characteriser, sorted);
  for (std::size_t k = 0; k < order.size(); ++k) {
    Case& c = cases[order[k] / 2];
    (order[k] % 2 == 0 ? c.reference : c.tried) = edges[k];
  }
  return cases;
}

// Misses of delay and transition against the tenth-step run, in units of
// the step's share of the bound
std::pair<double, double> misses(const Case& c) {
  bool up = c.state->output_rises;
  double delay = delay_of(c.reference, up), transition = transition_of(c.reference, up);
  return {std::fabs(delay_of(c.tried, up) - delay) / step_share(delay),
          std::fabs(transition_of(c.tried, up) - transition) / step_share(transition)};
}

void print(const Case& c, double scale) {
  bool up = c.state->output_rises;
  auto [delay_miss, transition_miss] = misses(c);
  const std::string tried = scale == 1 ? "at the step" : "at " + std::to_string(static_cast<int>(scale)) + " times the step";
  std::cout << std::setprecision(6) << cell_name << " S1 to " << c.state->name << " at " << c.corner->name << ", step "
            << c.step * 1e12 << " ps: delay " << delay_of(c.reference, up) * 1e12 << " ps at a tenth of the step, "
            << delay_of(c.tried, up) * 1e12 << " ps " << tried << " (" << std::setprecision(3) << delay_miss
            << " of the share); transition " << std::setprecision(6) << transition_of(c.reference, up) * 1e12 << " ps and "
            << transition_of(c.tried, up) * 1e12 << " ps (" << std::setprecision(3) << transition_miss << " of the share)\n";
}

}  // namespace

// DR1 STEP
// Delay and transition at the planned step lie within the step's share of
// the bound of a run at a tenth of it, at both costly corners and both edges.
TEST(StepAccuracy, Mux4PlannedStepAgreesWithATenthOfItAtTheCostlyCorners) {
  auto folder = scratch("planned");
  Characteriser characteriser = characteriser_in(folder);
  auto cases = run_against_tenth(characteriser, {&rising, &falling}, {&slow_light, &fast_heavy}, 1);
  ASSERT_EQ(cases.size(), 4u);
  for (const auto& c : cases) {
    print(c, 1);
    auto [delay_miss, transition_miss] = misses(c);
    EXPECT_LE(delay_miss, 1) << c.state->name << " delay at " << c.corner->name;
    EXPECT_LE(transition_miss, 1) << c.state->name << " transition at " << c.corner->name;
  }
  fs::remove_all(folder);
}

// Ten times the planned step must miss the share in delay or transition, for
// each edge at the heavy corner, or the comparison above could not fail.
TEST(StepAccuracy, Mux4TenTimesThePlannedStepMissesAtTheHeavyCorner) {
  auto folder = scratch("coarse");
  Characteriser characteriser = characteriser_in(folder);
  auto cases = run_against_tenth(characteriser, {&rising, &falling}, {&fast_heavy}, 10);
  ASSERT_EQ(cases.size(), 2u);
  for (const auto& c : cases) {
    print(c, 10);
    auto [delay_miss, transition_miss] = misses(c);
    EXPECT_GT(std::max(delay_miss, transition_miss), 1) << c.state->name << " at " << c.corner->name;
  }
  fs::remove_all(folder);
}

// BENCHMARK OPTIONS
TEST(StepAccuracy, SessionOfNoPointsIsRefused) {
  auto folder = scratch("no_points");
  Options options;
  options.netlist = netlist::default_netlist_path();
  options.decks_dir = source + "/decks";
  options.out_dir = folder.string();
  options.points_per_deck = 0;
  EXPECT_THROW(Characteriser(corner_named("tt"), options), Error);
  options.points_per_deck = 1;
  EXPECT_NO_THROW(Characteriser(corner_named("tt"), options));
  fs::remove_all(folder);
}

// A related pin without an arc stops the cell before any transient
TEST(StepAccuracy, PairOfAPinWithoutAnArcIsRefused) {
  auto folder = scratch("no_pair");
  Options options;
  options.netlist = netlist::default_netlist_path();
  options.decks_dir = source + "/decks";
  options.out_dir = folder.string();
  options.pair_related = "Y";
  Characteriser characteriser(corner_named("tt"), options);
  EXPECT_THROW(characteriser.characterise("sg13g2_inv_1"), Error);
  EXPECT_EQ(characteriser.transients(), 0);
  fs::remove_all(folder);
}
