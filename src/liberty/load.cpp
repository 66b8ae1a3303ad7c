#include <cmath>

#include "common/error.hpp"
#include "liberty/liberty.hpp"
#include "liberty/text.hpp"

namespace probearc::liberty {

namespace {

// A written index and a written capacitance each carry seven significant
// digits, so an index that equals the capacitance may read a part in ten
// million below it.
constexpr double kRounding = 1e-6;

}  // namespace

double written_value(double value) {
  double read = 0;
  if (!detail::to_number(detail::format_value(value), read)) throw Error("a written value does not read back");
  return read;
}

double held_capacitance(const Pin& pin, bool rise, const std::string& where) {
  if (pin.three_state.empty()) return 0;
  const auto& value = rise ? pin.rise_capacitance : pin.fall_capacitance;
  const char* name = rise ? "rise_capacitance" : "fall_capacitance";
  if (!value) throw Error(where + ": the three-state output " + pin.name + " has no " + name);
  if (!std::isfinite(*value) || *value < 0)
    throw Error(where + ": the " + name + " of the three-state output " + pin.name + " is not a capacitance");
  return *value;
}

double external_load(double index_2, double held, const std::string& where) {
  if (!std::isfinite(index_2) || !std::isfinite(held) || held < 0)
    throw Error(where + ": a load index or pin capacitance is not a number");
  const double external = index_2 - held;
  if (external >= 0) return external;
  if (-external <= kRounding * held) return 0;
  throw Error(where + ": the load index " + detail::format_value(index_2) +
              " is below the three-state output's own capacitance " + detail::format_value(held) +
              ", which the total load always holds");
}

}  // namespace probearc::liberty
