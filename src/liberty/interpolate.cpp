#include <cmath>

#include "common/error.hpp"
#include "liberty/liberty.hpp"

namespace probearc::liberty {

namespace {

void check_axis(const std::vector<double>& axis, const char* name) {
  if (axis.empty()) throw Error(std::string("table ") + name + " is empty");
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i]) || (i && !(axis[i] > axis[i - 1]))) {
      throw Error(std::string("table ") + name + " is not finite and strictly increasing");
    }
  }
}

// Lower point of the interval used for x. Outside the axis the outer interval
// is used, so the lookup extrapolates along its slope.
std::size_t interval(const std::vector<double>& axis, double x) {
  if (axis.size() < 2 || x <= axis.front()) return 0;
  if (x >= axis.back()) return axis.size() - 2;
  std::size_t low = 0, high = axis.size() - 1;
  while (high - low > 1) {
    const std::size_t middle = (low + high) / 2;
    (axis[middle] <= x ? low : high) = middle;
  }
  return low;
}

}  // namespace

double interpolate(const Table& table, double index_1_value, double index_2_value) {
  check_axis(table.index_1, "index_1");
  check_axis(table.index_2, "index_2");
  if (table.values.size() != table.index_1.size()) throw Error("table rows do not match index_1");
  for (const auto& row : table.values) {
    if (row.size() != table.index_2.size()) throw Error("table row length does not match index_2");
  }
  if (!std::isfinite(index_1_value) || !std::isfinite(index_2_value)) throw Error("table lookup at a non-finite point");

  const std::size_t i = interval(table.index_1, index_1_value);
  const std::size_t j = interval(table.index_2, index_2_value);
  const bool flat_1 = table.index_1.size() == 1;
  const bool flat_2 = table.index_2.size() == 1;

  const double t1 = flat_1 ? 0.0
                           : (index_1_value - table.index_1[i]) / (table.index_1[i + 1] - table.index_1[i]);
  const double t2 = flat_2 ? 0.0
                           : (index_2_value - table.index_2[j]) / (table.index_2[j + 1] - table.index_2[j]);
  const auto at = [&](std::size_t a, std::size_t b) {
    return table.values[flat_1 ? 0 : a][flat_2 ? 0 : b];
  };
  return (1 - t1) * (1 - t2) * at(i, j) + t1 * (1 - t2) * at(i + 1, j) + (1 - t1) * t2 * at(i, j + 1) +
         t1 * t2 * at(i + 1, j + 1);
}

}  // namespace probearc::liberty
