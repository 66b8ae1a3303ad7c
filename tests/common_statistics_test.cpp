#include <cmath>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/statistics.hpp"

using namespace probearc;

TEST(Median, OddEvenAndOrder) {
  EXPECT_DOUBLE_EQ(median({3, 1, 2}), 2);
  EXPECT_DOUBLE_EQ(median({1, 2, 3}), 2);
  EXPECT_DOUBLE_EQ(median({4, 1, 3, 2}), 2.5);
  EXPECT_THROW(median({}), Error);
  EXPECT_THROW(median({1, NAN, 3}), Error);
}

TEST(Histogram, BinsAndOpenLastBin) {
  auto h = histogram({-7, -3, 0, 4.9, 5, 60}, {-10, -5, 0, 5, 10});
  EXPECT_EQ(h.counts, (std::vector<int>{1, 1, 2, 2}));
  EXPECT_THROW(histogram({1}, {0}), Error);
  EXPECT_THROW(histogram({-20}, {-10, 0}), Error);
  EXPECT_THROW(histogram({NAN}, {-10, 0}), Error);
  EXPECT_THROW(histogram({1}, {5, 0}), Error);
  EXPECT_NE(histogram_text(h, "%").find("and above"), std::string::npos);
}
