#include <algorithm>
#include <cmath>
#include <iomanip>
#include <sstream>

#include "checks/checks.hpp"
#include "common/error.hpp"

namespace probearc::checks {

double median(std::vector<double> values) {
  if (values.empty()) throw Error("median of no values");
  for (double v : values)
    if (!std::isfinite(v)) throw Error("median of a list holding a value that is not a number");
  std::sort(values.begin(), values.end());
  std::size_t n = values.size();
  return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

Histogram histogram(const std::vector<double>& values, const std::vector<double>& edges) {
  if (edges.size() < 2) throw Error("a histogram needs two bin edges");
  if (!std::is_sorted(edges.begin(), edges.end())) throw Error("histogram edges are not ascending");
  Histogram h{edges, std::vector<int>(edges.size() - 1, 0)};
  for (double v : values) {
    if (!std::isfinite(v)) throw Error("histogram of a value that is not a number");
    if (v < edges.front()) throw Error("histogram value below the first edge");
    std::size_t bin = static_cast<std::size_t>(std::upper_bound(edges.begin(), edges.end(), v) - edges.begin()) - 1;
    h.counts[std::min(bin, h.counts.size() - 1)] += 1;
  }
  return h;
}

std::string histogram_text(const Histogram& h, const std::string& unit) {
  std::ostringstream out;
  out << "| bin (" << unit << ") | count |\n|---|---|\n";
  for (std::size_t k = 0; k < h.counts.size(); ++k) {
    out << "| " << h.edges[k];
    if (k + 2 < h.edges.size()) out << " to " << h.edges[k + 1];
    else out << " and above";
    out << " | " << h.counts[k] << " |\n";
  }
  return out.str();
}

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
