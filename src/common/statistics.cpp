#include "common/statistics.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "common/error.hpp"

namespace probearc {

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

}  // namespace probearc
