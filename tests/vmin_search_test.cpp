#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <vector>

#include "common/error.hpp"
#include "vmin/judge.hpp"
#include "vmin/search.hpp"
#include "vmin/vmin.hpp"

namespace probearc::vmin {
namespace {

constexpr double kTop = 1.2;

// JUDGES
Judge passes_from(double edge) {
  return [edge](double vdd) { return vdd >= edge; };
}

// Passes on [first_low, first_high] and on [second_low, second_high] only
Judge passes_on(double first_low, double first_high, double second_low, double second_high) {
  return [=](double vdd) {
    return (vdd >= first_low && vdd <= first_high) || (vdd >= second_low && vdd <= second_high);
  };
}

struct CountingJudge {
  double edge;
  std::vector<double> asked;

  Judge judge() {
    return [this](double vdd) {
      asked.push_back(vdd);
      return vdd >= edge;
    };
  }

  // Every search judges its upper end first and its lower end only once the
  // upper one passed, so the calls before the first lower end are the
  // upper-end attempts
  int upper_attempts() const {
    int count = 0;
    for (double vdd : asked) {
      if (vdd == kLowest) break;
      ++count;
    }
    return count;
  }
};

Search found_at(double vmin) {
  Search search;
  search.first_low = search.low = vmin - 0.001;
  search.first_high = search.high = vmin;
  return search;
}

// BISECTION
TEST(VminBisect, StepEdgeIsBracketedWithinTwoMillivolts) {
  const double edge = 0.1234;
  int calls = 0;
  Search search = bisect(
      [&](double vdd) {
        ++calls;
        return vdd >= edge;
      },
      kLowest, kTop);

  ASSERT_TRUE(search.found()) << search.problem;
  EXPECT_LE(search.high - search.low, kBracket);
  EXPECT_LT(search.low, edge);
  EXPECT_GE(search.high, edge);
  EXPECT_EQ(search.vmin(), search.high);
  EXPECT_DOUBLE_EQ(search.first_low, kLowest);
  EXPECT_DOUBLE_EQ(search.first_high, kTop);

  // 1.15 V halved ten times is 1.12 mV, so two ends and ten middles
  EXPECT_EQ(search.steps.size(), 12U);
  EXPECT_LE(static_cast<int>(search.steps.size()), kMaxSteps);
  EXPECT_EQ(calls, static_cast<int>(search.steps.size()));
  ASSERT_GE(search.steps.size(), 2U);
  EXPECT_DOUBLE_EQ(search.steps[0].vdd, kTop);
  EXPECT_TRUE(search.steps[0].pass);
  EXPECT_DOUBLE_EQ(search.steps[1].vdd, kLowest);
  EXPECT_FALSE(search.steps[1].pass);
  for (const auto& step : search.steps) EXPECT_EQ(step.pass, step.vdd >= edge) << step.vdd;
}

TEST(VminBisect, PassAtLowerEndIsReportedWithItsBracket) {
  Search search = bisect(passes_from(0.0499), kLowest, kTop);

  EXPECT_FALSE(search.found());
  EXPECT_NE(search.problem.find("passes at the lower end"), std::string::npos) << search.problem;
  EXPECT_DOUBLE_EQ(search.low, kLowest);
  EXPECT_DOUBLE_EQ(search.high, kTop);
  EXPECT_DOUBLE_EQ(search.first_low, kLowest);
  EXPECT_DOUBLE_EQ(search.first_high, kTop);
  ASSERT_EQ(search.steps.size(), 2U);
  EXPECT_TRUE(search.steps[1].pass);
}

TEST(VminBisect, EdgeJustAboveLowerEndIsFound) {
  const double edge = 0.0501;
  Search search = bisect(passes_from(edge), kLowest, kTop);

  ASSERT_TRUE(search.found()) << search.problem;
  EXPECT_LT(search.low, edge);
  EXPECT_GE(search.high, edge);
  EXPECT_LE(search.high - search.low, kBracket);
}

TEST(VminBisect, FailAtUpperEndIsReported) {
  Search search = bisect(passes_from(1.25), kLowest, kTop);

  EXPECT_FALSE(search.found());
  EXPECT_NE(search.problem.find("fails at the upper end"), std::string::npos) << search.problem;
  EXPECT_NE(search.problem.find("1200.0 mV"), std::string::npos) << search.problem;
  ASSERT_EQ(search.steps.size(), 1U);
  EXPECT_DOUBLE_EQ(search.low, kLowest);
  EXPECT_DOUBLE_EQ(search.high, kTop);
}

TEST(VminBisect, StepBudgetTooSmallIsReported) {
  Search search = bisect(passes_from(0.1234), kLowest, kTop, kBracket, 5);

  EXPECT_FALSE(search.found());
  EXPECT_NE(search.problem.find("5 steps"), std::string::npos) << search.problem;
  EXPECT_EQ(search.steps.size(), 5U);
  EXPECT_GT(search.high - search.low, kBracket);
  EXPECT_LT(search.low, 0.1234);
  EXPECT_GE(search.high, 0.1234);
}

TEST(VminBisect, BadArgumentsThrow) {
  Judge judge = passes_from(0.1234);
  EXPECT_THROW(bisect(judge, 0.0, kTop), Error);
  EXPECT_THROW(bisect(judge, -0.05, kTop), Error);
  EXPECT_THROW(bisect(judge, kLowest, kLowest), Error);
  EXPECT_THROW(bisect(judge, kLowest, 0.04), Error);
  EXPECT_THROW(bisect(judge, kLowest, kTop, 0.0), Error);
  EXPECT_THROW(bisect(judge, kLowest, kTop, -kBracket), Error);
  EXPECT_THROW(bisect(judge, kLowest, kTop, kBracket, 2), Error);
  EXPECT_NO_THROW(bisect(judge, kLowest, kTop, kBracket, 3));
  EXPECT_THROW(repeat_search(judge, 0.0, kTop), Error);
}

// NOT MONOTONIC
TEST(VminBisect, NonMonotonicJudgeGivesNoPassingResult) {
  Judge judge = passes_on(0.3, 0.5, 0.7, kTop);
  Search first = bisect(judge, kLowest, kTop);
  check_above(judge, first, kTop, kAboveChecks);
  Search repeat = repeat_search(judge, kLowest, kTop);
  bool agrees = repeat_agrees(first, repeat);

  EXPECT_FALSE(first.found() && agrees) << "first " << first.vmin() << " V, repeat " << repeat.vmin() << " V";
  EXPECT_TRUE(first.problem.find("not monotonic") != std::string::npos || !agrees) << first.problem;
}

TEST(VminBisect, FailingWindowAboveVminIsCaughtAbove) {
  // Bisection from [50 mV, 1.2 V] judges 1.2, 0.05, 0.625, 0.3375 and so on
  // down to [99.41, 100.54] mV, so its Vmin is 100.537 mV. Eight points above
  // it are spaced (1.2 - 0.100537) / 8 = 137.43 mV, the fourth at 650.27 mV.
  // The window (630, 670) mV holds that point and none that bisection judged.
  Judge judge = passes_on(0.1, 0.63, 0.67, kTop);
  Search search = bisect(judge, kLowest, kTop);
  ASSERT_TRUE(search.found()) << search.problem;
  ASSERT_NEAR(search.vmin(), 0.100537, 1e-6);

  check_above(judge, search, kTop, kAboveChecks);
  EXPECT_FALSE(search.found());
  EXPECT_NE(search.problem.find("not monotonic"), std::string::npos) << search.problem;
  EXPECT_NE(search.problem.find("650.3 mV"), std::string::npos) << search.problem;
}

// REPEAT
TEST(VminRepeat, StartsAThirdBelowTheUpperEnd) {
  CountingJudge counting{0.1234, {}};
  Search repeat = repeat_search(counting.judge(), kLowest, kTop);

  ASSERT_TRUE(repeat.found()) << repeat.problem;
  ASSERT_FALSE(counting.asked.empty());
  EXPECT_NEAR(counting.asked.front(), 0.816667, 1e-6);
  EXPECT_EQ(counting.upper_attempts(), 1);
  EXPECT_DOUBLE_EQ(repeat.first_high, counting.asked.front());
  EXPECT_LT(repeat.low, 0.1234);
  EXPECT_GE(repeat.high, 0.1234);
}

TEST(VminRepeat, FailingUpperEndIsRaisedByAThird) {
  CountingJudge counting{0.9, {}};
  Search repeat = repeat_search(counting.judge(), kLowest, kTop);

  ASSERT_TRUE(repeat.found()) << repeat.problem;
  EXPECT_EQ(counting.upper_attempts(), 2);
  ASSERT_GE(counting.asked.size(), 2U);
  EXPECT_NEAR(counting.asked[1], kTop, 1e-9);
  EXPECT_LT(repeat.low, 0.9);
  EXPECT_GE(repeat.high, 0.9);
  EXPECT_LE(repeat.high - repeat.low, kBracket);
  ASSERT_GE(repeat.steps.size(), 2U);
  EXPECT_FALSE(repeat.steps[0].pass);
  EXPECT_TRUE(repeat.steps[1].pass);
}

TEST(VminRepeat, EdgeJustBelowTheTopIsFoundAfterOneRaise) {
  CountingJudge counting{1.19, {}};
  Search repeat = repeat_search(counting.judge(), kLowest, kTop);

  ASSERT_TRUE(repeat.found()) << repeat.problem;
  EXPECT_EQ(counting.upper_attempts(), 2);
  EXPECT_LT(repeat.low, 1.19);
  EXPECT_GE(repeat.high, 1.19);
  EXPECT_LE(repeat.high - repeat.low, kBracket);
}

TEST(VminRepeat, NoPassGivesUpAfterTwoRaises) {
  CountingJudge counting{INFINITY, {}};
  Search repeat = repeat_search(counting.judge(), kLowest, kTop);

  EXPECT_FALSE(repeat.found());
  EXPECT_NE(repeat.problem.find("fails at the upper end"), std::string::npos) << repeat.problem;
  // The first raise reaches the corner VDD, where the raises stop
  EXPECT_EQ(counting.upper_attempts(), 2);
  EXPECT_EQ(counting.asked.size(), 2u);
  EXPECT_EQ(repeat.steps.size(), counting.asked.size());
  ASSERT_FALSE(counting.asked.empty());
  EXPECT_DOUBLE_EQ(repeat.low, kLowest);
  EXPECT_DOUBLE_EQ(repeat.high, counting.asked.back());
}

TEST(VminRepeat, EdgeAboveTheTopIsNotFound) {
  CountingJudge counting{1.25, {}};
  Search repeat = repeat_search(counting.judge(), kLowest, kTop);

  EXPECT_FALSE(repeat.found()) << "repeat Vmin " << repeat.vmin() << " V";
  EXPECT_EQ(counting.upper_attempts(), 2);
  ASSERT_FALSE(counting.asked.empty());
  EXPECT_LE(*std::max_element(counting.asked.begin(), counting.asked.end()), kTop + 1e-9) << "judged above the corner VDD";
}

TEST(VminRepeat, AgreementLimitInBothOrders) {
  Search low = found_at(0.1000);
  Search close = found_at(0.1049);
  Search far = found_at(0.1051);

  EXPECT_TRUE(repeat_agrees(low, close));
  EXPECT_TRUE(repeat_agrees(close, low));
  EXPECT_FALSE(repeat_agrees(low, far));
  EXPECT_FALSE(repeat_agrees(far, low));
}

TEST(VminRepeat, MissingSideNeverAgrees) {
  Search found = found_at(0.1);
  Search missing = found_at(0.1);
  missing.problem = "fails at the upper end 1200.0 mV";

  EXPECT_FALSE(repeat_agrees(found, missing));
  EXPECT_FALSE(repeat_agrees(missing, found));
  EXPECT_FALSE(repeat_agrees(missing, missing));
}

// SIDE STATES
// Level of one check's probe: at its rail from its edge upward, mid-rail below
struct LevelEdge {
  char expected;
  double edge;
};

Search arc_search(const std::vector<LevelEdge>& edges, std::size_t& deciding) {
  std::vector<Check> checks;
  for (std::size_t index = 0; index < edges.size(); ++index) {
    Check check;
    check.output = "X";
    check.expected = edges[index].expected;
    check.probe = index;
    checks.push_back(check);
  }

  // Stops at the first failing check, as the arc judge of run.cpp does
  auto first_failure = [&](double vdd) {
    Values values = [&](std::size_t probe) {
      const LevelEdge& level = edges.at(probe);
      if (vdd >= level.edge) return level.expected == '1' ? vdd : 0.0;
      return 0.5 * vdd;
    };
    for (std::size_t index = 0; index < checks.size(); ++index) {
      if (!judge_check(checks[index], vdd, values).pass) return index;
    }
    return checks.size();
  };

  Search search = bisect([&](double vdd) { return first_failure(vdd) == checks.size(); }, kLowest, kTop);
  deciding = first_failure(search.low);
  return search;
}

TEST(VminSideStates, HighestEdgeOfEveryStateAndLevelDecides) {
  // One side state fails first high and the other first low
  std::vector<LevelEdge> state_one_first{{'1', 0.119}, {'0', 0.101}, {'1', 0.104}, {'0', 0.106}};
  std::vector<LevelEdge> state_two_first{{'0', 0.106}, {'1', 0.104}, {'0', 0.101}, {'1', 0.119}};

  std::size_t deciding_one = 0, deciding_two = 0;
  Search one = arc_search(state_one_first, deciding_one);
  Search two = arc_search(state_two_first, deciding_two);

  ASSERT_TRUE(one.found()) << one.problem;
  ASSERT_TRUE(two.found()) << two.problem;
  EXPECT_GE(one.vmin(), 0.119);
  EXPECT_LE(one.vmin() - 0.119, kBracket);
  EXPECT_EQ(one.vmin(), two.vmin());
  EXPECT_EQ(one.low, two.low);

  ASSERT_LT(deciding_one, state_one_first.size());
  ASSERT_LT(deciding_two, state_two_first.size());
  EXPECT_EQ(state_one_first[deciding_one].edge, 0.119);
  EXPECT_EQ(state_two_first[deciding_two].edge, 0.119);
}

}  // namespace
}  // namespace probearc::vmin
