#include <algorithm>
#include <cmath>

#include "checks/checks.hpp"
#include "common/error.hpp"

namespace probearc::checks {

std::vector<std::pair<double, double>> fresh_points(const std::vector<double>& index_1, const std::vector<double>& index_2) {
  if (index_1.size() < 2 || index_2.size() < 2) throw Error("a table needs two points an axis for fresh points");
  std::vector<std::pair<double, double>> points;
  for (std::size_t i = 0; i + 1 < index_1.size(); ++i)
    for (std::size_t j = 0; j + 1 < index_2.size(); ++j)
      points.push_back({index_1[i] + (index_1[i + 1] - index_1[i]) / 3, index_2[j] + (index_2[j + 1] - index_2[j]) / 3});
  return points;
}

double bound_ratio(double table, double simulated, double relative, double absolute) {
  if (!std::isfinite(table) || !std::isfinite(simulated)) throw Error("a replayed value is not a number");
  return std::fabs(table - simulated) / std::max(relative * std::fabs(simulated), absolute);
}

void WorstPoint::offer(double candidate, double pct, double ps, const std::string& place) {
  if (!std::isfinite(candidate) || !std::isfinite(pct) || !std::isfinite(ps)) throw Error("a replayed error is not a number");
  ++points;
  if (candidate <= ratio) return;
  ratio = candidate;
  error_pct = pct;
  error_ps = ps;
  where = place;
}

}  // namespace probearc::checks
