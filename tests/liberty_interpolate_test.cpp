#include <cmath>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "liberty/liberty.hpp"

namespace probearc::liberty {
namespace {

// Every grid cell has four different corners, and no two cells share a slope.
Table uneven() {
  Table table;
  table.index_1 = {0.1, 0.3, 0.7};
  table.index_2 = {1, 2, 5, 9};
  table.values = {{1.0, 1.7, 2.9, 4.6},
                  {1.4, 2.2, 3.8, 5.3},
                  {2.1, 3.5, 4.4, 7.9}};
  return table;
}

double weigh(double t1, double t2, double low_low, double high_low, double low_high, double high_high) {
  return (1 - t1) * (1 - t2) * low_low + t1 * (1 - t2) * high_low + (1 - t1) * t2 * low_high + t1 * t2 * high_high;
}

// INSIDE
TEST(LibertyInterpolate, GridPointIsExact) {
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.3, 5), 3.8);
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.7, 9), 7.9);
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.1, 1), 1.0);
}

TEST(LibertyInterpolate, OffGridFirstInterval) {
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.15, 1.5), weigh(0.25, 0.5, 1.0, 1.4, 1.7, 2.2));
}

TEST(LibertyInterpolate, OffGridLastIntervalBothAxes) {
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.6, 8), weigh(0.75, 0.75, 3.8, 4.4, 5.3, 7.9));
}

TEST(LibertyInterpolate, AxesAreNotSwapped) {
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.2, 3.5), weigh(0.5, 0.5, 1.7, 2.2, 2.9, 3.8));
  EXPECT_NE(interpolate(uneven(), 0.2, 3.5), interpolate(uneven(), 0.5, 1.5));
}

// OUTSIDE
TEST(LibertyInterpolate, BeyondLastIndexExtrapolates) {
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.9, 9), weigh(1.5, 1.0, 3.8, 4.4, 5.3, 7.9));
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.7, 11), weigh(1.0, 1.5, 3.8, 4.4, 5.3, 7.9));
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.9, 11), weigh(1.5, 1.5, 3.8, 4.4, 5.3, 7.9));
}

TEST(LibertyInterpolate, JustPastLastIndexStaysOnSlope) {
  const double edge = interpolate(uneven(), 0.7, 9);
  const double past = interpolate(uneven(), 0.7 + 1e-6, 9);
  EXPECT_NEAR(past - edge, 1e-6 * (7.9 - 5.3) / 0.4, 1e-12);
}

TEST(LibertyInterpolate, BelowFirstIndexExtrapolates) {
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.0, 1), weigh(-0.5, 0.0, 1.0, 1.4, 1.7, 2.2));
  EXPECT_DOUBLE_EQ(interpolate(uneven(), 0.1, 0.5), weigh(0.0, -0.5, 1.0, 1.4, 1.7, 2.2));
}

// SINGLE ROW OR COLUMN
TEST(LibertyInterpolate, OneRowTable) {
  Table table;
  table.index_1 = {0.5};
  table.index_2 = {1, 2, 5};
  table.values = {{3, 4, 10}};
  EXPECT_DOUBLE_EQ(interpolate(table, 0.5, 3.5), 7);
  EXPECT_DOUBLE_EQ(interpolate(table, 2.0, 3.5), 7);
  EXPECT_DOUBLE_EQ(interpolate(table, 0.1, 6), 12);
}

TEST(LibertyInterpolate, OneColumnTable) {
  Table table;
  table.index_1 = {1, 3};
  table.index_2 = {0.2};
  table.values = {{2}, {6}};
  EXPECT_DOUBLE_EQ(interpolate(table, 2, 0.9), 4);
  EXPECT_DOUBLE_EQ(interpolate(table, 4, 0.0), 8);
}

TEST(LibertyInterpolate, OnePointTable) {
  Table table;
  table.index_1 = {1};
  table.index_2 = {2};
  table.values = {{5}};
  EXPECT_DOUBLE_EQ(interpolate(table, 7, -3), 5);
}

// REFUSED TABLES
TEST(LibertyInterpolate, EmptyIndexThrows) {
  Table table = uneven();
  table.index_2.clear();
  EXPECT_THROW(interpolate(table, 0.2, 2), Error);
}

TEST(LibertyInterpolate, MissingRowThrows) {
  Table table = uneven();
  table.values.pop_back();
  EXPECT_THROW(interpolate(table, 0.2, 2), Error);
}

TEST(LibertyInterpolate, ShortRowThrows) {
  Table table = uneven();
  table.values[2].pop_back();
  EXPECT_THROW(interpolate(table, 0.2, 2), Error);
}

TEST(LibertyInterpolate, RepeatedIndexThrows) {
  Table table = uneven();
  table.index_1[1] = table.index_1[0];
  EXPECT_THROW(interpolate(table, 0.2, 2), Error);
}

TEST(LibertyInterpolate, NotANumberThrows) {
  EXPECT_THROW(interpolate(uneven(), std::nan(""), 2), Error);
}

}  // namespace
}  // namespace probearc::liberty
