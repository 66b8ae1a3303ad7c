#include <cmath>
#include <vector>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "vmin/worst_sample.hpp"

using probearc::Error;
using probearc::vmin::worst_sample;

// The same unequal samples in both orders must give the highest Vmin
TEST(WorstSample, HighestInBothOrders) {
  std::vector<double> rising{0.098, 0.131, 0.162, 0.107};
  std::vector<double> falling{0.107, 0.162, 0.131, 0.098};
  EXPECT_EQ(rising[worst_sample(rising)], 0.162) << "the worst sample is not the highest Vmin";
  EXPECT_EQ(falling[worst_sample(falling)], 0.162) << "the worst sample is not the highest Vmin";
  std::vector<double> first{0.2, 0.1};
  std::vector<double> last{0.1, 0.2};
  EXPECT_EQ(worst_sample(first), 0u) << "the worst sample is not the highest Vmin";
  EXPECT_EQ(worst_sample(last), 1u) << "the worst sample is not the highest Vmin";
}

TEST(WorstSample, NotANumberOrNothingFails) {
  EXPECT_THROW(worst_sample({}), Error);
  EXPECT_THROW(worst_sample({0.1, NAN, 0.2}), Error);
  EXPECT_THROW(worst_sample({NAN, 0.1}), Error);
  EXPECT_THROW(worst_sample({0.1, INFINITY}), Error);
}
