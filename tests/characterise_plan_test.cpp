#include <cmath>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "common/error.hpp"

using namespace probearc::characterise;

// TIME STEP
TEST(StepLimit, ATwentiethOfTheShorterOfDelayAndTransitionInBothOrders) {
  EXPECT_NEAR(step_limit(99e-12, 400e-12), 100e-12 / 20, 1e-18);
  EXPECT_NEAR(step_limit(400e-12, 100e-12), 100e-12 / 20, 1e-18);
}

// A negative delay counts by its size: ebufn_2's enable rise at 2.5 ns slew and
// 1 fF is -189 ps, and counting it as zero ran a 4 ns transient at 0.05 ps
TEST(StepLimit, NeverBelowFiveHundredthsOfAPicosecondAndANegativeDelayCountsByItsSize) {
  EXPECT_NEAR(step_limit(0.1e-12, 0.5e-12), 0.05e-12, 1e-18);
  EXPECT_NEAR(step_limit(-50e-12, 300e-12), 51e-12 / 20, 1e-18);
  EXPECT_NEAR(step_limit(50e-12, 300e-12), 51e-12 / 20, 1e-18);
  EXPECT_NEAR(step_limit(-189e-12, 60e-12), 60e-12 / 20, 1e-18);
}

// A delay near zero (the zero line of a slow enable edge) counts as 10 ps
TEST(StepLimit, DelayNearZeroCountsAsTenPicoseconds) {
  EXPECT_NEAR(step_limit(-1.2e-12, 340e-12), 11e-12 / 20, 1e-18);
  EXPECT_NEAR(step_limit(0.0, 340e-12), 11e-12 / 20, 1e-18);
  EXPECT_NEAR(step_limit(10.5e-12, 340e-12), 11.5e-12 / 20, 1e-18);
  EXPECT_NEAR(step_limit(2e-12, 5e-12), 5e-12 / 20, 1e-18);
}

TEST(PlanStimulus, WindowCoversDelayAndThreeTransitions) {
  Stimulus s;
  plan_stimulus(s, 200e-12, 100e-12);
  EXPECT_NEAR(s.window, 200e-12 + 300e-12 + 50e-12, 1e-18);
  EXPECT_NEAR(s.max_step, 100e-12 / 20, 1e-18);
}

// MAX_CAPACITANCE SEARCH
namespace {

double bent(double load) { return 20e-12 + 4e3 * load + 2e15 * load * load * 1e-12; }   // grows faster than linear

}  // namespace

TEST(SearchLoad, SecantReachesTheTargetOnABentCurve) {
  LoadSearch search;
  search.target = 1.5e-9;
  int calls = 0;
  double load = search_load(100e-15, bent(100e-15), 4e3, [&](double c) { ++calls; return bent(c); }, search);
  EXPECT_NEAR(bent(load), 1.5e-9, 0.005 * 1.5e-9);
  EXPECT_LE(calls, search.max_steps);
}

TEST(SearchLoad, JustInsideTheToleranceStopsAtOnce) {
  LoadSearch search;
  search.target = 1e-9;
  int calls = 0;
  EXPECT_EQ(search_load(200e-15, 1.00499e-9, 4e3, [&](double) { ++calls; return 0.0; }, search), 200e-15);
  EXPECT_EQ(calls, 0);
  EXPECT_EQ(search_load(200e-15, 0.99501e-9, 4e3, [&](double) { ++calls; return 0.0; }, search), 200e-15);
  EXPECT_EQ(calls, 0);
}

TEST(SearchLoad, JustPastTheToleranceTakesAStep) {
  LoadSearch search;
  search.target = 1e-9;
  int calls = 0;
  search_load(200e-15, 1.00501e-9, 4e3, [&](double) { ++calls; return 1e-9; }, search);
  EXPECT_EQ(calls, 1);
}

TEST(SearchLoad, FlatNaNOrRunawayCurvesFail) {
  LoadSearch search;
  search.target = 1e-9;
  search.floor = 1e-15;
  EXPECT_THROW(search_load(100e-15, 0.5e-9, 4e3, [](double) { return 0.5e-9; }, search), probearc::Error);
  EXPECT_THROW(search_load(100e-15, std::nan(""), 4e3, [](double) { return 1e-9; }, search), probearc::Error);
  EXPECT_THROW(search_load(100e-15, 0.5e-9, -1.0, [](double) { return 1e-9; }, search), probearc::Error);
  EXPECT_THROW(search_load(100e-15, 2e-9, 1e2, [](double) { return 2e-9; }, search), probearc::Error);
  // Saturates below the target, so the steps run out or the slope goes flat
  int calls = 0;
  auto saturating = [&](double c) { ++calls; return 0.5e-9 + 0.4e-9 * (1 - std::exp(-c / 100e-15)); };
  EXPECT_THROW(search_load(100e-15, saturating(100e-15), 4e3, saturating, search), probearc::Error);
  EXPECT_LE(calls, search.max_steps + 1);
}
