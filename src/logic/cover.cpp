#include "logic/cover.hpp"

#include <algorithm>
#include <unordered_set>
#include <utility>

#include "common/error.hpp"

namespace probearc::logic {

namespace {

// Implicant as value and don't-care mask, masked value bits at zero
struct Term {
  std::uint32_t value;
  std::uint32_t mask;
};

std::uint64_t key(const Term& term) {
  return (static_cast<std::uint64_t>(term.mask) << 32) | term.value;
}

void check_width(int n) {
  if (n < 0 || n > max_variables) {
    throw Error("logic: " + std::to_string(n) + " variables, the limit is " +
                std::to_string(max_variables));
  }
}

std::vector<std::uint32_t> checked_set(int n, const std::vector<std::uint32_t>& set,
                                       const char* what) {
  const std::uint32_t rows = 1u << n;
  std::vector<std::uint32_t> sorted(set);
  std::sort(sorted.begin(), sorted.end());
  sorted.erase(std::unique(sorted.begin(), sorted.end()), sorted.end());
  for (std::uint32_t row : sorted) {
    if (row >= rows) {
      throw Error(std::string("logic: ") + what + " minterm " + std::to_string(row) +
                  " is out of range for " + std::to_string(n) + " variables");
    }
  }
  return sorted;
}

Cube to_cube(int n, const Term& term) {
  Cube cube(n);
  for (int i = 0; i < n; ++i) {
    if (term.mask >> i & 1u) {
      cube[i] = Bit::DontCare;
    } else {
      cube[i] = (term.value >> i & 1u) ? Bit::One : Bit::Zero;
    }
  }
  return cube;
}

int term_literals(int n, const Term& term) {
  int free = 0;
  for (int i = 0; i < n; ++i) free += term.mask >> i & 1u;
  return n - free;
}

bool term_contains(const Term& term, std::uint32_t minterm) {
  return (minterm & ~term.mask) == term.value;
}

// PRIME IMPLICANTS
// Quine-McCluskey merging, sorted by cube_less
std::vector<Term> primes(int n, const std::vector<std::uint32_t>& care) {
  std::vector<Term> current;
  for (std::uint32_t m : care) current.push_back({m, 0});

  std::vector<Term> result;
  while (!current.empty()) {
    std::unordered_set<std::uint64_t> present;
    for (const Term& term : current) present.insert(key(term));

    std::unordered_set<std::uint64_t> merged;
    std::unordered_set<std::uint64_t> next_keys;
    std::vector<Term> next;
    for (const Term& term : current) {
      for (int i = 0; i < n; ++i) {
        const std::uint32_t bit = 1u << i;
        if ((term.mask & bit) || (term.value & bit)) continue;
        const Term partner{term.value | bit, term.mask};
        if (!present.count(key(partner))) continue;
        merged.insert(key(term));
        merged.insert(key(partner));
        const Term joined{term.value, term.mask | bit};
        if (next_keys.insert(key(joined)).second) next.push_back(joined);
      }
    }
    for (const Term& term : current) {
      if (!merged.count(key(term))) result.push_back(term);
    }
    current = std::move(next);
  }

  std::sort(result.begin(), result.end(), [n](const Term& a, const Term& b) {
    return cube_less(to_cube(n, a), to_cube(n, b));
  });
  return result;
}

// EXACT COVER SEARCH
// Branch and bound on (cubes, literals). The node count is capped, and past
// the cap the best cover found so far is kept, which is still a correct cover.
class CoverSearch {
 public:
  CoverSearch(int n, std::vector<Term> candidates, std::vector<std::uint32_t> targets)
      : n_(n), candidates_(std::move(candidates)), targets_(std::move(targets)),
        covering_(targets_.size()), count_(targets_.size(), 0) {
    for (std::size_t p = 0; p < candidates_.size(); ++p) {
      for (std::size_t t = 0; t < targets_.size(); ++t) {
        if (term_contains(candidates_[p], targets_[t])) covering_[t].push_back(p);
      }
      literals_.push_back(term_literals(n_, candidates_[p]));
    }
    for (auto& list : covering_) {
      std::stable_sort(list.begin(), list.end(), [this](std::size_t a, std::size_t b) {
        return literals_[a] < literals_[b];
      });
    }
  }

  std::vector<Term> run() {
    // essential primes
    std::vector<std::size_t> chosen;
    for (std::size_t t = 0; t < targets_.size(); ++t) {
      if (covering_[t].size() == 1 && count_[t] == 0) take(covering_[t][0], chosen);
    }

    greedy(chosen);
    search(chosen);

    std::vector<Term> cover;
    for (std::size_t p : best_) cover.push_back(candidates_[p]);
    return cover;
  }

 private:
  static constexpr long node_limit = 2000000;

  void take(std::size_t p, std::vector<std::size_t>& chosen) {
    chosen.push_back(p);
    for (std::size_t t = 0; t < targets_.size(); ++t) {
      if (term_contains(candidates_[p], targets_[t])) ++count_[t];
    }
  }

  void drop(std::vector<std::size_t>& chosen) {
    const std::size_t p = chosen.back();
    chosen.pop_back();
    for (std::size_t t = 0; t < targets_.size(); ++t) {
      if (term_contains(candidates_[p], targets_[t])) --count_[t];
    }
  }

  std::pair<std::size_t, int> cost(const std::vector<std::size_t>& chosen) const {
    int literals = 0;
    for (std::size_t p : chosen) literals += literals_[p];
    return {chosen.size(), literals};
  }

  void greedy(std::vector<std::size_t> chosen) {
    std::vector<int> saved = count_;
    for (;;) {
      std::size_t pick = candidates_.size();
      std::size_t pick_gain = 0;
      for (std::size_t p = 0; p < candidates_.size(); ++p) {
        std::size_t gain = 0;
        for (std::size_t t = 0; t < targets_.size(); ++t) {
          if (count_[t] == 0 && term_contains(candidates_[p], targets_[t])) ++gain;
        }
        if (gain > pick_gain ||
            (gain == pick_gain && gain > 0 && literals_[p] < literals_[pick])) {
          pick = p;
          pick_gain = gain;
        }
      }
      if (pick_gain == 0) break;
      take(pick, chosen);
    }
    best_ = chosen;
    best_cost_ = cost(chosen);
    count_ = saved;
  }

  // Lower bound from uncovered targets that share no candidate.
  std::size_t independent_targets() const {
    std::vector<char> used(candidates_.size(), 0);
    std::size_t found = 0;
    for (std::size_t t = 0; t < targets_.size(); ++t) {
      if (count_[t] != 0) continue;
      bool clash = false;
      for (std::size_t p : covering_[t]) clash = clash || used[p];
      if (clash) continue;
      for (std::size_t p : covering_[t]) used[p] = 1;
      ++found;
    }
    return found;
  }

  void search(std::vector<std::size_t>& chosen) {
    if (++nodes_ > node_limit) return;

    std::size_t branch = targets_.size();
    for (std::size_t t = 0; t < targets_.size(); ++t) {
      if (count_[t] != 0) continue;
      if (branch == targets_.size() || covering_[t].size() < covering_[branch].size()) {
        branch = t;
      }
    }
    const auto here = cost(chosen);
    if (branch == targets_.size()) {
      if (here < best_cost_) {
        best_ = chosen;
        best_cost_ = here;
      }
      return;
    }

    const std::pair<std::size_t, int> bound{here.first + independent_targets(), here.second};
    if (!(bound < best_cost_)) return;

    for (std::size_t p : covering_[branch]) {
      take(p, chosen);
      search(chosen);
      drop(chosen);
    }
  }

  int n_;
  std::vector<Term> candidates_;
  std::vector<std::uint32_t> targets_;
  std::vector<std::vector<std::size_t>> covering_;
  std::vector<int> count_;
  std::vector<int> literals_;
  std::vector<std::size_t> best_;
  std::pair<std::size_t, int> best_cost_{0, 0};
  long nodes_ = 0;
};

Cover sorted_cover(int n, const std::vector<Term>& terms) {
  Cover cover;
  for (const Term& term : terms) cover.push_back(to_cube(n, term));
  std::sort(cover.begin(), cover.end(), cube_less);
  return cover;
}

int bit_rank(Bit bit) {
  switch (bit) {
    case Bit::One: return 0;
    case Bit::Zero: return 1;
    case Bit::DontCare: return 2;
  }
  return 3;
}

void check_names(const Cube& cube, const std::vector<std::string>& names) {
  if (cube.size() != names.size()) {
    throw Error("logic: cube " + to_string(cube) + " has " + std::to_string(cube.size()) +
                " variables but " + std::to_string(names.size()) + " names were given");
  }
}

// Printed cost, with each inversion counted as a literal
int printed_cost(const Cover& cover) {
  int cost = 0;
  for (const Cube& cube : cover) {
    for (Bit bit : cube) {
      if (bit == Bit::One) cost += 1;
      if (bit == Bit::Zero) cost += 2;
    }
  }
  return cost;
}

std::string sum_of_products(const Cover& cover, const std::vector<std::string>& names) {
  std::string text;
  for (const Cube& cube : cover) {
    if (!text.empty()) text += "|";
    const std::string term = cube_to_liberty(cube, names);
    if (cover.size() > 1 && literal_count(cube) > 1) {
      text += "(" + term + ")";
    } else {
      text += term;
    }
  }
  return text;
}

}  // namespace

// TRUTH TABLE
TruthTable::TruthTable(std::vector<std::string> names, char fill) : names_(std::move(names)) {
  check_width(static_cast<int>(names_.size()));
  levels_.assign(std::size_t{1} << names_.size(), fill);
}

char TruthTable::at(std::uint32_t row) const {
  if (row >= levels_.size()) {
    throw Error("logic: truth table row " + std::to_string(row) + " is out of range");
  }
  return levels_[row];
}

void TruthTable::set(std::uint32_t row, char level) {
  if (row >= levels_.size()) {
    throw Error("logic: truth table row " + std::to_string(row) + " is out of range");
  }
  levels_[row] = level;
}

std::vector<std::uint32_t> TruthTable::rows_at(char level) const {
  std::vector<std::uint32_t> rows;
  for (std::uint32_t row = 0; row < levels_.size(); ++row) {
    if (levels_[row] == level) rows.push_back(row);
  }
  return rows;
}

// CUBES
Cube cube_from_string(const std::string& text) {
  check_width(static_cast<int>(text.size()));
  Cube cube;
  for (char c : text) {
    if (c == '0') {
      cube.push_back(Bit::Zero);
    } else if (c == '1') {
      cube.push_back(Bit::One);
    } else if (c == '-') {
      cube.push_back(Bit::DontCare);
    } else {
      throw Error("logic: cube \"" + text + "\" holds '" + std::string(1, c) + "'");
    }
  }
  return cube;
}

std::string to_string(const Cube& cube) {
  std::string text;
  for (Bit bit : cube) text += static_cast<char>(bit);
  return text;
}

bool contains(const Cube& cube, std::uint32_t minterm) {
  for (std::size_t i = 0; i < cube.size(); ++i) {
    const bool one = minterm >> i & 1u;
    if (cube[i] == Bit::One && !one) return false;
    if (cube[i] == Bit::Zero && one) return false;
  }
  return true;
}

std::vector<std::uint32_t> minterms(const Cube& cube) {
  check_width(static_cast<int>(cube.size()));
  std::vector<std::uint32_t> rows;
  const std::uint32_t count = 1u << cube.size();
  for (std::uint32_t row = 0; row < count; ++row) {
    if (contains(cube, row)) rows.push_back(row);
  }
  return rows;
}

std::vector<std::uint32_t> minterms(int n, const Cover& cover) {
  check_width(n);
  std::vector<std::uint32_t> rows;
  const std::uint32_t count = 1u << n;
  for (const Cube& cube : cover) {
    if (static_cast<int>(cube.size()) != n) {
      throw Error("logic: cube " + to_string(cube) + " in a cover of " + std::to_string(n) +
                  " variables");
    }
  }
  for (std::uint32_t row = 0; row < count; ++row) {
    for (const Cube& cube : cover) {
      if (contains(cube, row)) {
        rows.push_back(row);
        break;
      }
    }
  }
  return rows;
}

int literal_count(const Cube& cube) {
  return static_cast<int>(std::count_if(cube.begin(), cube.end(),
                                        [](Bit bit) { return bit != Bit::DontCare; }));
}

int literal_count(const Cover& cover) {
  int count = 0;
  for (const Cube& cube : cover) count += literal_count(cube);
  return count;
}

bool cube_less(const Cube& a, const Cube& b) {
  const std::size_t common = std::min(a.size(), b.size());
  for (std::size_t i = 0; i < common; ++i) {
    if (bit_rank(a[i]) != bit_rank(b[i])) return bit_rank(a[i]) < bit_rank(b[i]);
  }
  return a.size() < b.size();
}

// MINIMISATION
Cover minimise(int n, const std::vector<std::uint32_t>& onset,
               const std::vector<std::uint32_t>& dontcare) {
  check_width(n);
  const auto on = checked_set(n, onset, "on-set");
  const auto dc = checked_set(n, dontcare, "don't-care");
  std::vector<std::uint32_t> overlap;
  std::set_intersection(on.begin(), on.end(), dc.begin(), dc.end(), std::back_inserter(overlap));
  if (!overlap.empty()) {
    throw Error("logic: minterm " + std::to_string(overlap.front()) +
                " is both in the on-set and a don't care");
  }
  if (on.empty()) return {};

  std::vector<std::uint32_t> care;
  std::merge(on.begin(), on.end(), dc.begin(), dc.end(), std::back_inserter(care));

  std::vector<Term> useful;
  for (const Term& prime : primes(n, care)) {
    if (std::any_of(on.begin(), on.end(),
                    [&](std::uint32_t m) { return term_contains(prime, m); })) {
      useful.push_back(prime);
    }
  }
  CoverSearch search(n, std::move(useful), on);
  return sorted_cover(n, search.run());
}

// Greedy on the primes of what is left, so every cube is disjoint from those
// already taken. Several primes of the whole set are tried as the first cube.
Cover disjoint_cover(int n, const std::vector<std::uint32_t>& set) {
  check_width(n);
  const auto all = checked_set(n, set, "set");
  if (all.empty()) return {};

  auto complete = [n](std::vector<Term> taken, std::vector<std::uint32_t> left) {
    for (;;) {
      for (const Term& term : taken) {
        left.erase(std::remove_if(left.begin(), left.end(),
                                  [&](std::uint32_t m) { return term_contains(term, m); }),
                   left.end());
      }
      if (left.empty()) return taken;
      const auto candidates = primes(n, left);
      const Term* pick = &candidates.front();
      for (const Term& term : candidates) {
        if (term_literals(n, term) < term_literals(n, *pick)) pick = &term;
      }
      taken.push_back(*pick);
    }
  };

  // Starting cubes are tried largest first and capped to bound the run time.
  auto starts = primes(n, all);
  std::stable_sort(starts.begin(), starts.end(), [n](const Term& a, const Term& b) {
    return term_literals(n, a) < term_literals(n, b);
  });
  if (starts.size() > 64) starts.resize(64);

  std::vector<Term> best;
  std::pair<std::size_t, int> best_cost{0, 0};
  for (const Term& first : starts) {
    const auto cover = complete({first}, all);
    int literals = 0;
    for (const Term& term : cover) literals += term_literals(n, term);
    const std::pair<std::size_t, int> here{cover.size(), literals};
    if (best.empty() || here < best_cost) {
      best = cover;
      best_cost = here;
    }
  }
  return sorted_cover(n, best);
}

// LIBERTY PRINTING
std::string cube_to_liberty(const Cube& cube, const std::vector<std::string>& names) {
  check_names(cube, names);
  std::string text;
  for (std::size_t i = 0; i < cube.size(); ++i) {
    if (cube[i] == Bit::DontCare) continue;
    if (!text.empty()) text += "&";
    if (cube[i] == Bit::Zero) text += "!";
    text += names[i];
  }
  return text.empty() ? "1" : text;
}

// The complement is printed as !(...) when it is cheaper, which is the case
// for NOR, NAND and the AOI family.
std::string to_liberty(const Cover& cover, const std::vector<std::string>& names) {
  const int n = static_cast<int>(names.size());
  for (const Cube& cube : cover) check_names(cube, names);
  const auto on = minterms(n, cover);
  if (on.empty()) return "0";

  const std::uint32_t rows = 1u << n;
  if (on.size() == rows) return "1";

  std::vector<std::uint32_t> off;
  for (std::uint32_t row = 0, i = 0; row < rows; ++row) {
    if (i < on.size() && on[i] == row) {
      ++i;
    } else {
      off.push_back(row);
    }
  }
  Cover positive(cover);
  std::sort(positive.begin(), positive.end(), cube_less);
  const Cover negative = minimise(n, off, {});

  if (printed_cost(negative) + 1 < printed_cost(positive)) {
    return "!(" + sum_of_products(negative, names) + ")";
  }
  return sum_of_products(positive, names);
}

}  // namespace probearc::logic
