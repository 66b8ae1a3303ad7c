#pragma once

#include <string>
#include <vector>

namespace probearc {

double median(std::vector<double> values);                  // throws on an empty or non-finite list

struct Histogram {
  std::vector<double> edges;                                  // bin edges, ascending
  std::vector<int> counts;                                    // counts[k] for [edges[k], edges[k+1]); the last bin is open
};
Histogram histogram(const std::vector<double>& values, const std::vector<double>& edges);
std::string histogram_text(const Histogram& h, const std::string& unit);

}  // namespace probearc
