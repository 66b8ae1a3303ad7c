#include <cmath>

#include <gtest/gtest.h>

#include "characterise/characterise.hpp"
#include "common/error.hpp"

using namespace probearc;
using namespace probearc::characterise;

namespace {

constexpr double kVdd = 1.2;

VectorLevel level(bool a, char expected, double current, double free_level) {
  VectorLevel vector;
  vector.inputs = {{"A", a}, {"EN", expected != 'Z'}};
  vector.expected = expected;
  vector.held_current = current;
  vector.free_level = free_level;
  return vector;
}

// A driver with 100 uA and 80 uA enabled, and two Z vectors
FunctionProof tristate(double z_current, double low_level) {
  FunctionProof proof;
  proof.output = "Y";
  proof.vectors = {level(false, '0', -100e-6, low_level), level(true, '1', 80e-6, 1.19), level(false, 'Z', z_current, 0.6),
                   level(true, 'Z', 1e-9, 0.6)};
  return proof;
}

}  // namespace

// Z VECTORS
TEST(JudgeFunction, ZJustInsideTenPercentOfTheSmallestDrivenCurrentPasses) {
  auto proof = tristate(7.99e-6, 0.0);
  judge_function(proof, kVdd);
  EXPECT_NEAR(proof.enabled_current, 80e-6, 1e-12);
  EXPECT_TRUE(proof.misses.empty());
}

TEST(JudgeFunction, ZJustPastTenPercentIsDriven) {
  auto proof = tristate(-8.01e-6, 0.0);
  judge_function(proof, kVdd);
  ASSERT_EQ(proof.misses.size(), 1u);
  EXPECT_EQ(proof.missed.front(), 2u);
  EXPECT_NE(proof.misses.front().find("driven where switch level gives Z at A=0 EN=0"), std::string::npos) << proof.misses.front();
}

// The smallest driven current, whichever vector comes first
TEST(JudgeFunction, SmallestDrivenCurrentInBothOrders) {
  auto proof = tristate(1e-9, 0.0);
  judge_function(proof, kVdd);
  EXPECT_NEAR(proof.enabled_current, 80e-6, 1e-12);
  std::swap(proof.vectors[0], proof.vectors[1]);
  judge_function(proof, kVdd);
  EXPECT_NEAR(proof.enabled_current, 80e-6, 1e-12);
}

// DRIVEN VECTORS
TEST(JudgeFunction, DrivenLevelJustInsideAndJustPastTenPercentOfVdd) {
  auto inside = tristate(1e-9, 0.1199);
  judge_function(inside, kVdd);
  EXPECT_TRUE(inside.misses.empty());

  auto past = tristate(1e-9, 0.1201);
  judge_function(past, kVdd);
  ASSERT_EQ(past.misses.size(), 1u);
  EXPECT_EQ(past.missed.front(), 0u);
}

// BAD INPUT
TEST(JudgeFunction, NaNEmptyOrUnknownLevelFails) {
  auto nan = tristate(std::nan(""), 0.0);
  EXPECT_THROW(judge_function(nan, kVdd), Error);

  FunctionProof empty;
  empty.output = "Y";
  EXPECT_THROW(judge_function(empty, kVdd), Error);

  auto unknown = tristate(1e-9, 0.0);
  unknown.vectors[0].expected = 'X';
  EXPECT_THROW(judge_function(unknown, kVdd), Error);

  auto only_z = tristate(1e-9, 0.0);
  only_z.vectors.erase(only_z.vectors.begin(), only_z.vectors.begin() + 2);
  EXPECT_THROW(judge_function(only_z, kVdd), Error);
}
