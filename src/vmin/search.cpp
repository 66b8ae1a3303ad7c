#include "vmin/search.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "common/error.hpp"

namespace probearc::vmin {

namespace {

std::string millivolts(double volts) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f mV", 1000 * volts);
  return text;
}

bool judged(const Judge& judge, Search& search, double vdd) {
  bool pass = judge(vdd);
  search.steps.push_back({vdd, pass});
  return pass;
}

}  // namespace

Search bisect(const Judge& judge, double low, double high, double width, int max_steps) {
  if (!(low > 0) || !(high > low) || !std::isfinite(high) || !(width > 0) || max_steps < 3)
    throw Error("a Vmin search needs 0 < low < high, a positive width and at least three steps");
  Search search;
  search.first_low = search.low = low;
  search.first_high = search.high = high;

  if (!judged(judge, search, high)) {
    search.problem = "fails at the upper end " + millivolts(high);
    return search;
  }
  if (judged(judge, search, low)) {
    search.problem = "passes at the lower end " + millivolts(low);
    return search;
  }
  while (search.high - search.low > width) {
    if (static_cast<int>(search.steps.size()) >= max_steps) {
      search.problem = "bracket still " + millivolts(search.high - search.low) + " wide after " +
                       std::to_string(max_steps) + " steps";
      return search;
    }
    double middle = 0.5 * (search.low + search.high);
    if (judged(judge, search, middle)) search.high = middle;
    else search.low = middle;
  }
  return search;
}

Search repeat_search(const Judge& judge, double low, double high, double width, int max_steps, int raises) {
  double third = (high - low) / 3;
  double upper = high - third;
  std::vector<Step> raised;
  for (int raise = 0;; ++raise) {
    Search search = bisect(judge, low, upper, width, max_steps);
    bool upper_failed = !search.steps.empty() && !search.steps.front().pass;
    if (!upper_failed || raise == raises || upper >= high) {
      search.steps.insert(search.steps.begin(), raised.begin(), raised.end());
      return search;
    }
    raised.push_back(search.steps.front());
    // Never above the corner VDD
    upper = std::min(upper + third, high);
  }
}

bool repeat_agrees(const Search& first, const Search& repeat, double limit) {
  return first.found() && repeat.found() && std::fabs(first.vmin() - repeat.vmin()) <= limit;
}

void check_above(const Judge& judge, Search& search, double top, int count) {
  if (!search.found() || count < 1) return;
  double bottom = search.vmin();
  for (int k = 1; k <= count; ++k) {
    double vdd = bottom + (top - bottom) * k / count;
    if (!judged(judge, search, vdd)) {
      search.problem = "not monotonic: fails at " + millivolts(vdd) + " above its Vmin " + millivolts(bottom);
      return;
    }
  }
}

}  // namespace probearc::vmin
