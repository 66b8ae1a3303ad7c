#include <cmath>

#include <gtest/gtest.h>

#include "checks/checks.hpp"
#include "common/error.hpp"

using namespace probearc;
using namespace probearc::checks;

TEST(FreshPoints, AThirdAcrossEveryCell) {
  auto points = fresh_points({0, 3, 9}, {1, 4});
  ASSERT_EQ(points.size(), 2u);
  EXPECT_DOUBLE_EQ(points[0].first, 1);
  EXPECT_DOUBLE_EQ(points[0].second, 2);
  EXPECT_DOUBLE_EQ(points[1].first, 5);
  EXPECT_THROW(fresh_points({0}, {1, 4}), Error);
}

TEST(BoundRatio, JustInsideAndJustPastBothBounds) {
  // 5% of 100 ps is 5 ps, above the 2 ps floor
  EXPECT_LT(bound_ratio(104.99e-12, 100e-12, 0.05, 2e-12), 1);
  EXPECT_GT(bound_ratio(105.01e-12, 100e-12, 0.05, 2e-12), 1);
  EXPECT_GT(bound_ratio(94.99e-12, 100e-12, 0.05, 2e-12), 1);
  // 5% of 20 ps is 1 ps, so the 2 ps floor rules
  EXPECT_LT(bound_ratio(21.99e-12, 20e-12, 0.05, 2e-12), 1);
  EXPECT_GT(bound_ratio(22.01e-12, 20e-12, 0.05, 2e-12), 1);
  EXPECT_THROW(bound_ratio(NAN, 20e-12, 0.05, 2e-12), Error);
}

TEST(WorstPoint, KeepsTheLargestShareInEitherOrder) {
  WorstPoint forward, backward;
  forward.offer(0.4, -2.0, -1.0, "first");
  forward.offer(0.9, 4.5, 3.0, "second");
  backward.offer(0.9, 4.5, 3.0, "second");
  backward.offer(0.4, -2.0, -1.0, "first");
  for (const auto& w : {forward, backward}) {
    EXPECT_DOUBLE_EQ(w.ratio, 0.9);
    EXPECT_EQ(w.where, "second");
    EXPECT_DOUBLE_EQ(w.error_pct, 4.5);
    EXPECT_EQ(w.points, 2);
  }
}

TEST(WorstPoint, NotANumberFails) {
  WorstPoint w;
  EXPECT_THROW(w.offer(NAN, 0, 0, "x"), Error);
  EXPECT_THROW(w.offer(1, NAN, 0, "x"), Error);
}
