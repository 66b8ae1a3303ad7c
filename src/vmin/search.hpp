#pragma once

#include <functional>
#include <string>
#include <vector>

namespace probearc::vmin {

constexpr double kLowest = 0.05;              // V, lower end of every search
constexpr double kBracket = 0.002;            // V, halving stops at this width
constexpr double kRepeatAgreement = 0.005;    // V
constexpr int kMaxSteps = 16;                 // judged voltages a search, ends included
constexpr int kRaises = 2;                    // of the repeat's upper end

// Whether an arc holds its levels at one VDD
using Judge = std::function<bool(double vdd)>;

struct Step {
  double vdd = 0;
  bool pass = false;
};

struct Search {
  double first_low = 0, first_high = 0;       // the bracket it started from
  double low = 0, high = 0;                   // the last bracket seen
  std::vector<Step> steps;
  std::string problem;                        // empty when [low, high] is a Vmin bracket
  bool found() const { return problem.empty(); }
  double vmin() const { return high; }        // the lowest voltage that passed
};

// Halves [low, high] until it is `width` or narrower. The upper end must pass
// and the lower end must fail; otherwise, or when the steps run out first, the
// search is returned with its problem and the bracket that was seen.
Search bisect(const Judge& judge, double low, double high, double width = kBracket, int max_steps = kMaxSteps);

// The repeat: the upper end starts a third of the range below `high` and is
// raised by a third of the range while it fails, `raises` times at most and
// never above `high`.
Search repeat_search(const Judge& judge, double low, double high, double width = kBracket, int max_steps = kMaxSteps,
                     int raises = kRaises);

// Both found and their Vmin within `limit`
bool repeat_agrees(const Search& first, const Search& repeat, double limit = kRepeatAgreement);

// Judges `count` evenly spaced voltages from the Vmin up to `top`; a failure
// there makes the search's problem "not monotonic".
void check_above(const Judge& judge, Search& search, double top, int count);

}  // namespace probearc::vmin
