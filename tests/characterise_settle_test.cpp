#include <gtest/gtest.h>

#include "characterise/deck_text.hpp"

using probearc::characterise::detail::settled;

// At slow_1p08V_125C a rising edge stops at 0.972 V, which is 10% of 1.08 V
// below the rail, and a nor4_2 edge printed exactly that level; in doubles
// 1.08 - 0.972 is a hair above 0.108, which once left the cell out.
TEST(Settled, StopLevelAtTheTenPercentLimitPasses) {
  EXPECT_TRUE(settled(0.972, 1.08, 1.08));
  EXPECT_TRUE(settled(1.08, 1.08, 1.08));
  EXPECT_TRUE(settled(0.108, 0.0, 1.08));
  EXPECT_TRUE(settled(1.08, 1.2, 1.2));
}

TEST(Settled, JustPastTheLimitFails) {
  EXPECT_FALSE(settled(0.97199, 1.08, 1.08));
  EXPECT_FALSE(settled(0.10801, 0.0, 1.08));
  EXPECT_FALSE(settled(1.0799, 1.2, 1.2));
  EXPECT_FALSE(settled(0.5, 1.2, 1.2));
}
