#include "vmin/worst_sample.hpp"

#include <cmath>
#include <string>

#include "common/error.hpp"

namespace probearc::vmin {

std::size_t worst_sample(const std::vector<double>& vmins) {
  if (vmins.empty()) throw Error("no Vmin samples to pick the worst from");
  std::size_t worst = 0;
  for (std::size_t k = 0; k < vmins.size(); ++k) {
    if (!std::isfinite(vmins[k])) throw Error("Vmin sample " + std::to_string(k) + " is not a finite number");
    if (vmins[k] > vmins[worst]) worst = k;
  }
  return worst;
}

}  // namespace probearc::vmin
