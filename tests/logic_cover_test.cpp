#include <gtest/gtest.h>

#include <algorithm>
#include <functional>

#include "common/error.hpp"
#include "logic/cover.hpp"
#include "logic/expression.hpp"

namespace probearc::logic {
namespace {

std::vector<std::uint32_t> rows_where(int n, const std::function<bool(std::uint32_t)>& f) {
  std::vector<std::uint32_t> rows;
  for (std::uint32_t row = 0; row < (1u << n); ++row) {
    if (f(row)) rows.push_back(row);
  }
  return rows;
}

bool bit(std::uint32_t row, int i) { return row >> i & 1u; }

bool disjoint(const Cube& a, const Cube& b) {
  for (std::size_t i = 0; i < a.size(); ++i) {
    if ((a[i] == Bit::One && b[i] == Bit::Zero) || (a[i] == Bit::Zero && b[i] == Bit::One)) {
      return true;
    }
  }
  return false;
}

bool pairwise_disjoint(const Cover& cover) {
  for (std::size_t a = 0; a < cover.size(); ++a) {
    for (std::size_t b = a + 1; b < cover.size(); ++b) {
      if (!disjoint(cover[a], cover[b])) return false;
    }
  }
  return true;
}

// Smallest cover by exhaustive search over the implicants, n <= 4
std::size_t fewest_cubes(int n, const std::vector<std::uint32_t>& on,
                         const std::vector<std::uint32_t>& dc) {
  std::vector<std::uint32_t> care(on);
  care.insert(care.end(), dc.begin(), dc.end());
  std::vector<std::uint32_t> masks;  // one onset bitmask per implicant
  std::string pattern(n, '0');
  std::function<void(int)> walk = [&](int i) {
    if (i == n) {
      const auto rows = minterms(cube_from_string(pattern));
      std::uint32_t covered = 0;
      for (std::uint32_t row : rows) {
        if (std::find(care.begin(), care.end(), row) == care.end()) return;
        for (std::size_t k = 0; k < on.size(); ++k) {
          if (on[k] == row) covered |= 1u << k;
        }
      }
      if (covered) masks.push_back(covered);
      return;
    }
    for (char c : {'0', '1', '-'}) {
      pattern[i] = c;
      walk(i + 1);
    }
  };
  walk(0);

  const std::uint32_t full = (1u << on.size()) - 1;
  std::function<bool(std::size_t, std::size_t, std::uint32_t)> reach =
      [&](std::size_t left, std::size_t start, std::uint32_t covered) {
        if (covered == full) return true;
        if (left == 0) return false;
        for (std::size_t k = start; k < masks.size(); ++k) {
          if (reach(left - 1, k + 1, covered | masks[k])) return true;
        }
        return false;
      };
  for (std::size_t size = 0;; ++size) {
    if (reach(size, 0, 0)) return size;
  }
}

// MINIMISE
TEST(LogicMinimise, ConstantZero) {
  EXPECT_TRUE(minimise(3, {}, {}).empty());
  EXPECT_TRUE(minimise(3, {}, {1, 2}).empty());
  EXPECT_EQ(to_liberty(minimise(3, {}, {}), {"A", "B", "C"}), "0");
}

TEST(LogicMinimise, ConstantOne) {
  const Cover cover = minimise(3, rows_where(3, [](std::uint32_t) { return true; }), {});
  ASSERT_EQ(cover.size(), 1u);
  EXPECT_EQ(to_string(cover[0]), "---");
  EXPECT_EQ(to_liberty(cover, {"A", "B", "C"}), "1");
}

TEST(LogicMinimise, NoVariables) {
  EXPECT_EQ(to_liberty(minimise(0, {0}, {}), {}), "1");
  EXPECT_EQ(to_liberty(minimise(0, {}, {}), {}), "0");
}

TEST(LogicMinimise, DontCaresAreUsed) {
  const Cover cover = minimise(2, {1}, {3});
  ASSERT_EQ(cover.size(), 1u);
  EXPECT_EQ(to_string(cover[0]), "1-");
  EXPECT_EQ(minimise(2, {1}, {}).size(), 1u);
  EXPECT_EQ(to_string(minimise(2, {1}, {})[0]), "10");
}

TEST(LogicMinimise, CyclicCoreNeedsThreeCubes) {
  const Cover cover = minimise(3, {0, 1, 2, 5, 6, 7}, {});
  EXPECT_EQ(cover.size(), 3u);
  EXPECT_EQ(literal_count(cover), 6);
  EXPECT_EQ(minterms(3, cover), (std::vector<std::uint32_t>{0, 1, 2, 5, 6, 7}));
}

TEST(LogicMinimise, MatchesExhaustiveSearch) {
  std::uint32_t seed = 12345;
  auto next = [&seed]() {
    seed = seed * 1103515245u + 12345u;
    return (seed >> 16) % 3;
  };
  for (int trial = 0; trial < 30; ++trial) {
    std::vector<std::uint32_t> on;
    std::vector<std::uint32_t> dc;
    for (std::uint32_t row = 0; row < 16; ++row) {
      const auto pick = next();
      if (pick == 1) on.push_back(row);
      if (pick == 2 && trial % 2) dc.push_back(row);
    }
    const Cover cover = minimise(4, on, dc);
    const auto covered = minterms(4, cover);
    for (std::uint32_t row : on) {
      EXPECT_TRUE(std::binary_search(covered.begin(), covered.end(), row));
    }
    for (std::uint32_t row : covered) {
      const bool allowed =
          std::count(on.begin(), on.end(), row) || std::count(dc.begin(), dc.end(), row);
      EXPECT_TRUE(allowed) << "trial " << trial << " row " << row;
    }
    EXPECT_EQ(cover.size(), fewest_cubes(4, on, dc)) << "trial " << trial;
  }
}

TEST(LogicMinimise, OrderOfInputDoesNotMatter) {
  const auto forward = minimise(4, {1, 3, 5, 7, 12}, {13});
  const auto backward = minimise(4, {12, 7, 5, 3, 1}, {13});
  EXPECT_EQ(forward, backward);
}

TEST(LogicMinimise, TwelveVariablesIsTheLimit) {
  const Cover cover = minimise(12, rows_where(12, [](std::uint32_t r) { return bit(r, 11); }), {});
  ASSERT_EQ(cover.size(), 1u);
  EXPECT_EQ(to_string(cover[0]), "-----------1");
  EXPECT_THROW(minimise(13, {1}, {}), Error);
  EXPECT_THROW(minimise(-1, {}, {}), Error);
}

TEST(LogicMinimise, GarbledInputThrows) {
  EXPECT_NO_THROW(minimise(3, {7}, {}));
  EXPECT_THROW(minimise(3, {8}, {}), Error);
  EXPECT_THROW(minimise(3, {1}, {8}), Error);
  EXPECT_THROW(minimise(3, {1, 2}, {2}), Error);
}

// DISJOINT COVER
TEST(LogicDisjoint, Constants) {
  EXPECT_TRUE(disjoint_cover(3, {}).empty());
  const Cover all = disjoint_cover(3, rows_where(3, [](std::uint32_t) { return true; }));
  ASSERT_EQ(all.size(), 1u);
  EXPECT_EQ(to_string(all[0]), "---");
  const Cover none = disjoint_cover(0, {0});
  ASSERT_EQ(none.size(), 1u);
  EXPECT_TRUE(none[0].empty());
}

TEST(LogicDisjoint, ThreeStatesGiveTwoCubes) {
  // a221oi_1 A1 side states over A2 B1 B2 C1 (A2=1, C1=0, B1 B2 not both 1)
  const auto set = rows_where(4, [](std::uint32_t r) {
    return bit(r, 0) && !bit(r, 3) && !(bit(r, 1) && bit(r, 2));
  });
  ASSERT_EQ(set.size(), 3u);
  const Cover cover = disjoint_cover(4, set);
  EXPECT_EQ(cover.size(), 2u);
  EXPECT_TRUE(pairwise_disjoint(cover));
  EXPECT_EQ(minterms(4, cover), set);
}

TEST(LogicDisjoint, NineStatesGiveFourCubes) {
  const auto set = rows_where(4, [](std::uint32_t r) {
    return !(bit(r, 0) && bit(r, 1)) && !(bit(r, 2) && bit(r, 3));
  });
  ASSERT_EQ(set.size(), 9u);
  const Cover cover = disjoint_cover(4, set);
  EXPECT_EQ(cover.size(), 4u);
  EXPECT_TRUE(pairwise_disjoint(cover));
  EXPECT_EQ(minterms(4, cover), set);
}

TEST(LogicDisjoint, OverlappingPrimesAreSplit) {
  // A|B has two overlapping primes, so a disjoint cover needs A and !A&B
  const Cover cover = disjoint_cover(2, {1, 2, 3});
  EXPECT_EQ(cover.size(), 2u);
  EXPECT_TRUE(pairwise_disjoint(cover));
  EXPECT_EQ(minterms(2, cover), (std::vector<std::uint32_t>{1, 2, 3}));
}

TEST(LogicDisjoint, Deterministic) {
  const std::vector<std::uint32_t> forward{0, 1, 2, 4, 5, 9, 11, 14};
  std::vector<std::uint32_t> backward(forward.rbegin(), forward.rend());
  const Cover a = disjoint_cover(4, forward);
  EXPECT_EQ(a, disjoint_cover(4, backward));
  EXPECT_TRUE(pairwise_disjoint(a));
  EXPECT_EQ(minterms(4, a), forward);
}

TEST(LogicDisjoint, GarbledInputThrows) {
  EXPECT_THROW(disjoint_cover(2, {4}), Error);
  EXPECT_THROW(disjoint_cover(13, {0}), Error);
}

// LIBERTY PRINTING
TEST(LogicPrint, CubeToLiberty) {
  const std::vector<std::string> names{"A2", "B1", "B2", "C1"};
  EXPECT_EQ(cube_to_liberty(cube_from_string("10-0"), names), "A2&!B1&!C1");
  EXPECT_EQ(cube_to_liberty(cube_from_string("----"), names), "1");
  EXPECT_THROW(cube_to_liberty(cube_from_string("10-"), names), Error);
  EXPECT_THROW(cube_from_string("10x"), Error);
}

TEST(LogicPrint, AoiPrintsNegated) {
  const std::vector<std::string> names{"A1", "A2", "B1", "B2", "C1"};
  const auto on = rows_where(5, [](std::uint32_t r) {
    return !((bit(r, 0) && bit(r, 1)) || (bit(r, 2) && bit(r, 3)) || bit(r, 4));
  });
  EXPECT_EQ(to_liberty(minimise(5, on, {}), names), "!((A1&A2)|(B1&B2)|C1)");
}

TEST(LogicPrint, NorAndNandPrintNegated) {
  const std::vector<std::string> names{"A", "B", "C", "D"};
  EXPECT_EQ(to_liberty(minimise(4, {0}, {}), names), "!(A|B|C|D)");
  const auto nand = rows_where(2, [](std::uint32_t r) { return r != 3; });
  EXPECT_EQ(to_liberty(minimise(2, nand, {}), {"A", "B"}), "!(A&B)");
}

TEST(LogicPrint, CheaperPositiveFormIsKept) {
  EXPECT_EQ(to_liberty(minimise(1, {0}, {}), {"A"}), "!A");
  EXPECT_EQ(to_liberty(minimise(1, {1}, {}), {"A"}), "A");
  EXPECT_EQ(to_liberty(minimise(2, {0, 3}, {}), {"A", "B"}), "(A&B)|(!A&!B)");
  EXPECT_EQ(to_liberty(minimise(2, {3}, {}), {"A", "B"}), "A&B");
}

TEST(LogicPrint, MuxOrder) {
  const std::vector<std::string> names{"A0", "A1", "A2", "A3", "S0", "S1"};
  const auto on = rows_where(6, [](std::uint32_t r) {
    return bit(r, static_cast<int>(bit(r, 4) + 2 * bit(r, 5)));
  });
  EXPECT_EQ(to_liberty(minimise(6, on, {}), names),
            "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)");
}

TEST(LogicPrint, PrintedFormIsEquivalent) {
  const std::vector<std::string> names{"A", "B", "C"};
  for (std::uint32_t f = 0; f < 256; ++f) {
    const auto on = rows_where(3, [f](std::uint32_t r) { return f >> r & 1u; });
    const std::string text = to_liberty(minimise(3, on, {}), names);
    const TruthTable table = Expression::parse(text).table(names);
    EXPECT_EQ(table.rows_at('1'), on) << text;
  }
}

TEST(LogicPrint, NameCountMustMatch) {
  EXPECT_THROW(to_liberty({cube_from_string("1-")}, {"A"}), Error);
}

// TRUTH TABLE
TEST(LogicTable, RowsAndLimits) {
  TruthTable table({"A", "B"}, 'Z');
  table.set(3, '1');
  EXPECT_EQ(table.rows(), 4u);
  EXPECT_EQ(table.rows_at('1'), std::vector<std::uint32_t>{3});
  EXPECT_EQ(table.rows_at('Z'), (std::vector<std::uint32_t>{0, 1, 2}));
  EXPECT_THROW(table.at(4), Error);
  EXPECT_THROW(table.set(4, '0'), Error);
  EXPECT_THROW(TruthTable(std::vector<std::string>(13, "A"), '0'), Error);
}

}  // namespace
}  // namespace probearc::logic
