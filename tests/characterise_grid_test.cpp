#include <cmath>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "common/error.hpp"
#include "liberty/liberty.hpp"

using namespace probearc;
using namespace probearc::characterise;

namespace {

// Corners all differ: 1, 2, 4, 8
const std::vector<double> xs{0.0, 1.0, 3.0};
const std::vector<double> ys{10.0, 20.0};
const std::vector<std::vector<double>> table{{1.0, 2.0}, {3.0, 5.0}, {4.0, 8.0}};

// The lookup that the written library gets from its readers
double lookup(const std::vector<double>& slews, const std::vector<double>& loads,
              const std::vector<std::vector<double>>& values, double slew, double load) {
  return liberty::interpolate(liberty::Table{"", slews, loads, values}, slew, load);
}

Sampler analytic(std::function<double(double, double)> f, int* calls = nullptr) {
  return [f, calls](const std::vector<std::pair<double, double>>& points) {
    std::vector<std::vector<double>> values;
    for (const auto& [s, c] : points) values.push_back({f(s, c)});
    if (calls) *calls += static_cast<int>(points.size());
    return values;
  };
}

Sampler ragged_sampler() {
  return [](const std::vector<std::pair<double, double>>& points) {
    std::vector<std::vector<double>> values(points.size(), {1.0, 2.0});
    values.back() = {1.0};
    return values;
  };
}

Sampler nan_sampler() {
  return [](const std::vector<std::pair<double, double>>& points) {
    std::vector<std::vector<double>> values(points.size(), {1.0});
    values.back() = {NAN};
    return values;
  };
}

// Template slews in ns and 1 fF to a max_capacitance of 623 fF, as sg13g2_inv_1 at tt
Grid inverter_start() {
  Grid grid = starting_grid({0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074}, 1.0, 623.0);
  for (double& s : grid.slew) s *= 1e-9;
  for (double& c : grid.load) c *= 1e-15;
  return grid;
}

// Delay with a sharp bend where the input slew meets the output time
// constant, which for a small load lies at the smallest slews
double inverter_delay(double slew, double load) {
  double tau = 5e-12 + 2.76e-12 * load / 1e-15;
  return std::hypot(slew, tau) + 0.3 * std::sqrt(slew * tau);
}

// Piecewise linear through the integers 0 to 12 with a kink at each, plus
// a curvature that unit intervals hold within a bound of 0.3
double kinked(double s) {
  double fraction = s - std::floor(s);
  double triangle = static_cast<long>(std::floor(s)) % 2 == 0 ? fraction : 1 - fraction;
  return s * s + 3 * triangle;
}

}  // namespace

// INTERPOLATION

TEST(Interpolation, OnGridPointsReturnsTheTable) {
  EXPECT_DOUBLE_EQ(lookup(xs, ys, table, 1.0, 20.0), 5.0);
  EXPECT_DOUBLE_EQ(lookup(xs, ys, table, 3.0, 10.0), 4.0);
}

TEST(Interpolation, OffGridInBothAxes) {
  // Halfway in x between rows 0 and 1, a quarter in y: (1,2)->1.25, (3,5)->3.5, mean 2.375
  EXPECT_NEAR(lookup(xs, ys, table, 0.5, 12.5), 2.375, 1e-12);
}

TEST(Interpolation, OffGridInTheLastInterval) {
  // x = 2 is halfway between rows 1 and 2; y = 15 halfway: (3+5+4+8)/4 = 5
  EXPECT_NEAR(lookup(xs, ys, table, 2.0, 15.0), 5.0, 1e-12);
  // Near the last corner
  EXPECT_NEAR(lookup(xs, ys, table, 2.9, 19.0), 0.05 * 0.1 * 3 + 0.95 * 0.1 * 4 + 0.05 * 0.9 * 5 + 0.95 * 0.9 * 8, 1e-12);
}

TEST(Interpolation, ThreeByThreeOffTheGridAndInTheLastInterval) {
  // Every corner differs
  const std::vector<double> x3{0.0, 1.0, 3.0};
  const std::vector<double> y3{10.0, 20.0, 40.0};
  const std::vector<std::vector<double>> t3{{1.0, 2.0, 4.0}, {3.0, 5.0, 9.0}, {4.0, 8.0, 16.0}};
  EXPECT_DOUBLE_EQ(lookup(x3, y3, t3, 3.0, 40.0), 16.0);
  EXPECT_DOUBLE_EQ(lookup(x3, y3, t3, 0.0, 40.0), 4.0);
  // First cell, a quarter in x and a half in y: 0.375 * 1 + 0.125 * 3 + 0.375 * 2 + 0.125 * 5
  EXPECT_NEAR(lookup(x3, y3, t3, 0.25, 15.0), 2.125, 1e-12);
  // Last cell in both axes, three quarters across: (5, 8, 9, 16) weighted 1/16, 3/16, 3/16, 9/16
  EXPECT_NEAR(lookup(x3, y3, t3, 2.5, 35.0), 12.5, 1e-12);
  // Last interval of x only
  EXPECT_NEAR(lookup(x3, y3, t3, 2.0, 15.0), 0.5 * 0.5 * (3.0 + 5.0 + 4.0 + 8.0), 1e-12);
}

TEST(Interpolation, RaggedTableFails) {
  std::vector<std::vector<double>> ragged{{1.0, 2.0}, {3.0}, {4.0, 8.0}};
  EXPECT_THROW(lookup(xs, ys, ragged, 0.5, 12.0), Error);
}

// REFINEMENT

TEST(Refine, LinearFunctionConvergesOnTheFirstPass) {
  int calls = 0;
  Grid start{{0, 1, 2, 3}, {0, 1, 2, 3}};
  auto result = refine(start, analytic([](double s, double c) { return 10 + 2 * s + 3 * c; }, &calls), RefineLimits{});
  EXPECT_TRUE(result.converged);
  EXPECT_EQ(result.passes, 1);
  EXPECT_EQ(result.grid.slew.size(), 4u);
  EXPECT_EQ(calls, 16 + 24 + 9);
}

TEST(Refine, CurvatureSplitsOnlyTheAxisThatBends) {
  // Quadratic in slew only; load is linear
  Grid start{{0, 1, 2, 3}, {0, 1, 2, 3}};
  auto result = refine(start, analytic([](double s, double c) { return 1 + s * s + c; }), RefineLimits{0.025, 1e-9, 12, 12});
  EXPECT_TRUE(result.converged);
  EXPECT_GT(result.grid.slew.size(), 4u);
  EXPECT_EQ(result.grid.load.size(), 4u);

  // Fresh points a third across every cell stay inside the bound
  for (std::size_t i = 0; i + 1 < result.grid.slew.size(); ++i) {
    double s = result.grid.slew[i] + (result.grid.slew[i + 1] - result.grid.slew[i]) / 3;
    double c = 0.4;
    std::vector<std::vector<double>> values;
    for (double x : result.grid.slew) {
      std::vector<double> row;
      for (double y : result.grid.load) row.push_back(1 + x * x + y);
      values.push_back(row);
    }
    double exact = 1 + s * s + c;
    EXPECT_LE(std::fabs(lookup(result.grid.slew, result.grid.load, values, s, c) - exact), 0.025 * exact);
  }
}

TEST(Refine, AxisPastTwelvePointsIsAMiss) {
  // A kink that no halving of [0, 3] reaches exactly keeps splitting
  Grid start{{0, 1, 2, 3}, {0, 3}};
  RefineLimits limits{1e-6, 1e-12, 12, 30};
  auto result = refine(start, analytic([](double s, double) { return 1 + std::fabs(s - 1.2345); }), limits);
  EXPECT_FALSE(result.converged);
  EXPECT_LE(result.grid.slew.size(), 12u);
  EXPECT_GT(result.worst_error, 1.0);
  EXPECT_FALSE(result.worst_where.empty());
}

TEST(Refine, JustInsideAndJustPastTheBound) {
  // Midpoint of s^2 on [0, 1] misses by 0.25 against a value of 1 + 0.25 plus offset.
  // With an absolute bound of 0.2501 it passes, with 0.2499 it splits.
  Grid start{{0, 1}, {0, 1}};
  auto f = analytic([](double s, double) { return s * s; });
  auto inside = refine(start, f, RefineLimits{0.0, 0.2501, 12, 1});
  EXPECT_TRUE(inside.converged);
  auto past = refine(start, f, RefineLimits{0.0, 0.2499, 12, 1});
  EXPECT_FALSE(past.converged);
}

TEST(Refine, GarbledSamplerFails) {
  Grid start{{0, 1}, {0, 1}};
  Sampler short_sampler = [](const std::vector<std::pair<double, double>>& points) {
    return std::vector<std::vector<double>>(points.size() - 1, {1.0});
  };
  EXPECT_THROW(refine(start, short_sampler, RefineLimits{}), Error);
  Sampler empty_rows = [](const std::vector<std::pair<double, double>>& points) {
    return std::vector<std::vector<double>>(points.size());
  };
  EXPECT_THROW(refine(start, empty_rows, RefineLimits{}), Error);
  EXPECT_THROW(refine(Grid{{0}, {0, 1}}, short_sampler, RefineLimits{}), Error);
  EXPECT_THROW(refine(start, ragged_sampler(), RefineLimits{}), Error);
  EXPECT_THROW(refine(start, nan_sampler(), RefineLimits{}), Error);
}

TEST(Refine, SharpBendAtTheSmallestSlewsConvergesWithinTwelvePoints) {
  int calls = 0;
  auto result = refine(inverter_start(), analytic(inverter_delay, &calls), RefineLimits{});
  ASSERT_TRUE(result.converged);
  EXPECT_LE(result.grid.slew.size(), 12u);
  EXPECT_LE(result.grid.load.size(), 12u);
  EXPECT_LE(result.worst_error, 1.0);
  EXPECT_EQ(static_cast<std::size_t>(calls), result.samples.size());

  // A third across every final cell, the replay points are never simulated
  // and stay within the specification's 5% or 2 ps
  const auto& g = result.grid;
  std::vector<std::vector<double>> table;
  for (double s : g.slew) {
    table.emplace_back();
    for (double c : g.load) table.back().push_back(inverter_delay(s, c));
  }
  for (std::size_t i = 0; i + 1 < g.slew.size(); ++i)
    for (std::size_t j = 0; j + 1 < g.load.size(); ++j) {
      double s = g.slew[i] + (g.slew[i + 1] - g.slew[i]) / 3;
      double c = g.load[j] + (g.load[j + 1] - g.load[j]) / 3;
      EXPECT_EQ(result.samples.count({s, c}), 0u);
      double exact = inverter_delay(s, c);
      EXPECT_LE(std::fabs(lookup(g.slew, g.load, table, s, c) - exact), std::max(0.05 * exact, 2e-12));
    }
}

TEST(Refine, SurfaceNeedingThirteenPointsIsAMiss) {
  Grid start{{0, 4, 8, 12}, {0, 1}};
  auto f = analytic([](double s, double) { return kinked(s); });
  auto thirteen = refine(start, f, RefineLimits{0.0, 0.3, 13, 12});
  EXPECT_TRUE(thirteen.converged);
  EXPECT_EQ(thirteen.grid.slew.size(), 13u);

  auto twelve = refine(start, f, RefineLimits{0.0, 0.3, 12, 12});
  EXPECT_FALSE(twelve.converged);
  EXPECT_LE(twelve.grid.slew.size(), 12u);
  EXPECT_GT(twelve.worst_error, 1.0);
  EXPECT_NE(twelve.worst_where.find("at slew"), std::string::npos);
}

TEST(Refine, MissedCentresTakeOneSplitEachInEitherOrder) {
  // Curvature on both axes: every edge midpoint passes, every centre misses
  // by the sum of its two edge misses (0.65 + 0.55 of the bound).
  Grid start{{0, 1, 2, 3}, {0, 1, 2, 3}};
  RefineLimits limits{0.0, 1.0, 12, 12};
  auto slew_bends_more = refine(start, analytic([](double s, double c) { return 2.6 * s * s + 2.2 * c * c; }), limits);
  EXPECT_TRUE(slew_bends_more.converged);
  EXPECT_EQ(slew_bends_more.grid.slew.size(), 7u);
  EXPECT_EQ(slew_bends_more.grid.load.size(), 4u);
  auto load_bends_more = refine(start, analytic([](double s, double c) { return 2.2 * s * s + 2.6 * c * c; }), limits);
  EXPECT_TRUE(load_bends_more.converged);
  EXPECT_EQ(load_bends_more.grid.slew.size(), 4u);
  EXPECT_EQ(load_bends_more.grid.load.size(), 7u);
}

TEST(Refine, MissedCentresUseTheAxisThatHasRoom) {
  // Only the cells of the first slew interval miss (0.6 + 0.6 of the bound),
  // so that interval alone would cover them
  Grid start{{0, 1, 2, 3, 4, 5, 6}, {0, 1, 2, 3}};
  auto f = analytic([](double s, double c) { return 2.4 * std::pow(std::min(s, 1.0), 2) + 2.4 * c * c; });
  auto with_room = refine(start, f, RefineLimits{0.0, 1.0, 8, 12});
  EXPECT_TRUE(with_room.converged);
  EXPECT_EQ(with_room.grid.slew.size(), 8u);
  EXPECT_EQ(with_room.grid.load.size(), 4u);

  // With the slew axis full, every load interval is split instead
  auto slew_full = refine(start, f, RefineLimits{0.0, 1.0, 7, 12});
  EXPECT_TRUE(slew_full.converged);
  EXPECT_EQ(slew_full.grid.slew.size(), 7u);
  EXPECT_EQ(slew_full.grid.load.size(), 7u);
}

TEST(SplitAxis, InsertsMidpoints) {
  auto axis = split_axis({0, 2, 6}, {false, true});
  ASSERT_EQ(axis.size(), 4u);
  EXPECT_DOUBLE_EQ(axis[2], 4.0);
  EXPECT_THROW(split_axis({0, 2, 6}, {true}), Error);
}

TEST(SplitAxis, LoadsSplitAtTheirGeometricMean) {
  auto axis = split_axis({1, 9, 25}, {true, true}, true);
  EXPECT_EQ(axis, (std::vector<double>{1, 3, 9, 15, 25}));
  // An interval from zero has no geometric mean and is halved
  EXPECT_EQ(split_axis({0, 4}, {true}, true), (std::vector<double>{0, 2, 4}));
}

// A delay linear in load interpolates exactly at any load, so the start grid
// must pass at once. Weighting the geometric midpoint as if it were the
// arithmetic one would call it a miss and split.
TEST(Refine, LinearInLoadPassesAtGeometricMidpoints) {
  Grid start = inverter_start();
  auto result = refine(start, analytic([](double s, double c) { return 0.3 * s + 2e3 * c + 5e-12; }), RefineLimits{});
  EXPECT_TRUE(result.converged);
  EXPECT_EQ(result.passes, 1);
  EXPECT_EQ(result.grid.load, start.load);
}

// A square-root bend at the smallest loads, like a slow enable edge, needs
// most of its load points near 1 fF; every final grid cell must hold the
// bound at its arithmetic third point as well, where the replay looks.
TEST(Refine, SquareRootLoadConvergesAndHoldsAtThirdPoints) {
  Grid start = inverter_start();
  auto f = [](double s, double c) { return 0.2 * s + 95e-12 * std::sqrt(c / 1e-15) - 150e-12; };
  auto result = refine(start, analytic(f), RefineLimits{0.025, 1e-12, 16, 16});
  ASSERT_TRUE(result.converged);
  const auto& loads = result.grid.load;
  EXPECT_LT(loads[1], 3e-15);
  for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
    double c = loads[j] + (loads[j + 1] - loads[j]) / 3;
    double linear = f(0, loads[j]) + (f(0, loads[j + 1]) - f(0, loads[j])) / 3;
    EXPECT_LT(std::fabs(linear - f(0, c)), std::max(0.05 * std::fabs(f(0, c)), 2e-12)) << "load " << c;
  }
}

TEST(StartingGrid, SpansTheTemplateAndTheLoadRange) {
  auto grid = starting_grid({0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074}, 0.001, 0.3);
  EXPECT_EQ(grid.slew, (std::vector<double>{0.0186, 0.174, 0.6408, 2.5074}));
  EXPECT_DOUBLE_EQ(grid.load.front(), 0.001);
  EXPECT_DOUBLE_EQ(grid.load.back(), 0.3);
  EXPECT_THROW(starting_grid({0.0186}, 0.001, 0.3), Error);
  EXPECT_THROW(starting_grid({0.0186, 2.5}, 0.3, 0.3), Error);
}

// SCREENING

TEST(Screening, PicksTheSlowestInEitherOrder) {
  ScreenLimits limits;
  EXPECT_EQ(slowest_states({{10, 20}, {11, 21}}, limits).front(), 1u);
  EXPECT_EQ(slowest_states({{11, 21}, {10, 20}}, limits).front(), 0u);
}

TEST(Screening, AnotherStateJustPastTheMarginGetsItsOwnGrid) {
  ScreenLimits limits{0.005, 0.2e-12};
  // State 0 is slowest on the sum; state 1 is slower at the second point.
  double base = 100e-12;
  auto inside = slowest_states({{2 * base, base}, {base, base * 1.0049}}, limits);
  EXPECT_EQ(inside, (std::vector<std::size_t>{0}));
  auto past = slowest_states({{2 * base, base}, {base, base * 1.0051}}, limits);
  EXPECT_EQ(past, (std::vector<std::size_t>{0, 1}));
  // Swapped order
  auto swapped = slowest_states({{base, base * 1.0051}, {2 * base, base}}, limits);
  EXPECT_EQ(swapped, (std::vector<std::size_t>{1, 0}));
}

TEST(Screening, AbsoluteMarginRulesForShortDelays) {
  ScreenLimits limits{0.005, 0.2e-12};
  double base = 10e-12;   // 0.5% is 0.05 ps, below the 0.2 ps floor
  EXPECT_EQ(slowest_states({{2 * base, base}, {base, base + 0.19e-12}}, limits).size(), 1u);
  EXPECT_EQ(slowest_states({{2 * base, base}, {base, base + 0.21e-12}}, limits).size(), 2u);
}

TEST(Screening, GarbledInputFails) {
  ScreenLimits limits;
  EXPECT_THROW(slowest_states({}, limits), Error);
  EXPECT_THROW(slowest_states({{1.0}, {1.0, 2.0}}, limits), Error);
  EXPECT_THROW(slowest_states({{1.0, NAN}}, limits), Error);
  EXPECT_THROW(slowest_states({{}}, limits), Error);
}

// POINT-BY-POINT MAXIMUM

TEST(WorstEdges, EachQuantityTakesItsOwnLargestInEitherOrder) {
  Edges slow_delay{30e-12, 20e-12, 10e-12, 12e-12};
  Edges slow_edge{25e-12, 22e-12, 14e-12, 11e-12};
  for (const auto& states : {std::vector<Edges>{slow_delay, slow_edge}, std::vector<Edges>{slow_edge, slow_delay}}) {
    Edges worst = worst_edges(states, states);
    EXPECT_DOUBLE_EQ(worst.cell_rise, 30e-12);
    EXPECT_DOUBLE_EQ(worst.cell_fall, 22e-12);
    EXPECT_DOUBLE_EQ(worst.rise_transition, 14e-12);
    EXPECT_DOUBLE_EQ(worst.fall_transition, 12e-12);
  }
}

TEST(WorstEdges, RiseAndFallTakeTheirOwnStates) {
  Edges a{30e-12, 20e-12, 10e-12, 12e-12};
  Edges b{25e-12, 22e-12, 14e-12, 11e-12};
  Edges worst = worst_edges({a}, {b});
  EXPECT_DOUBLE_EQ(worst.cell_rise, 30e-12);
  EXPECT_DOUBLE_EQ(worst.rise_transition, 10e-12);
  EXPECT_DOUBLE_EQ(worst.cell_fall, 22e-12);
  EXPECT_DOUBLE_EQ(worst.fall_transition, 11e-12);
}

TEST(WorstEdges, EmptyOrGarbledStatesFail) {
  Edges a{30e-12, 20e-12, 10e-12, 12e-12};
  EXPECT_THROW(worst_edges({}, {a}), Error);
  EXPECT_THROW(worst_edges({a}, {}), Error);
  Edges bad = a;
  bad.rise_transition = NAN;
  EXPECT_THROW(worst_edges({bad}, {a}), Error);
}

// CENTRE CHECK OF EVERY STATE

TEST(RefineCentres, LinearFunctionHoldsWithoutMidpoints) {
  int calls = 0;
  Grid start{{0, 1, 2, 3}, {0, 1, 2}};
  auto result = refine_centres(start, analytic([](double s, double c) { return 10 + 2 * s + 3 * c; }, &calls), RefineLimits{});
  EXPECT_TRUE(result.converged);
  EXPECT_EQ(result.passes, 1);
  EXPECT_EQ(calls, 12 + 6);
}

TEST(RefineCentres, CurvatureSplitsOnlyTheAxisThatBends) {
  Grid start{{0, 1, 2, 3}, {0, 1, 2, 3}};
  auto result = refine_centres(start, analytic([](double s, double c) { return 1 + s * s + c; }), RefineLimits{0.025, 1e-9, 12, 12});
  EXPECT_TRUE(result.converged);
  EXPECT_GT(result.grid.slew.size(), 4u);
  EXPECT_EQ(result.grid.load.size(), 4u);
}

TEST(RefineCentres, JustInsideAndJustPastTheBound) {
  // The centre of s^2 on [0, 1] misses by 0.25
  Grid start{{0, 1}, {0, 1}};
  auto f = analytic([](double s, double) { return s * s; });
  EXPECT_TRUE(refine_centres(start, f, RefineLimits{0.0, 0.2501, 12, 1}).converged);
  auto past = refine_centres(start, f, RefineLimits{0.0, 0.2499, 12, 1});
  EXPECT_FALSE(past.converged);
  EXPECT_GT(past.worst_error, 1.0);
  EXPECT_FALSE(past.worst_where.empty());
}

TEST(RefineCentres, AxisPastTwelvePointsIsAMiss) {
  Grid start{{0, 1, 2, 3}, {0, 3}};
  auto result = refine_centres(start, analytic([](double s, double) { return 1 + std::fabs(s - 1.2345); }),
                               RefineLimits{1e-6, 1e-12, 12, 30});
  EXPECT_FALSE(result.converged);
  EXPECT_LE(result.grid.slew.size(), 12u);
}

TEST(RefineCentres, GarbledSamplerFails) {
  Grid start{{0, 1}, {0, 1}};
  Sampler short_sampler = [](const std::vector<std::pair<double, double>>& points) {
    return std::vector<std::vector<double>>(points.size() - 1, {1.0});
  };
  EXPECT_THROW(refine_centres(start, short_sampler, RefineLimits{}), Error);
  EXPECT_THROW(refine_centres(Grid{{0}, {0, 1}}, short_sampler, RefineLimits{}), Error);
  EXPECT_THROW(refine_centres(start, ragged_sampler(), RefineLimits{}), Error);
  EXPECT_THROW(refine_centres(start, nan_sampler(), RefineLimits{}), Error);
}

TEST(RefineCentres, MissedCentresTakeOneSplitEachInEitherOrder) {
  // As in refine, every centre misses by the sum of its two edge misses
  Grid start{{0, 1, 2, 3}, {0, 1, 2, 3}};
  RefineLimits limits{0.0, 1.0, 12, 12};
  auto slew_bends_more = refine_centres(start, analytic([](double s, double c) { return 2.6 * s * s + 2.2 * c * c; }), limits);
  EXPECT_TRUE(slew_bends_more.converged);
  EXPECT_EQ(slew_bends_more.grid.slew.size(), 7u);
  EXPECT_EQ(slew_bends_more.grid.load.size(), 4u);
  auto load_bends_more = refine_centres(start, analytic([](double s, double c) { return 2.2 * s * s + 2.6 * c * c; }), limits);
  EXPECT_TRUE(load_bends_more.converged);
  EXPECT_EQ(load_bends_more.grid.slew.size(), 4u);
  EXPECT_EQ(load_bends_more.grid.load.size(), 7u);
}
