#pragma once

#include <cstddef>
#include <vector>

namespace probearc::vmin {

// The highest Vmin, in any order. Throws on an empty list or a value that is
// not finite.
std::size_t worst_sample(const std::vector<double>& vmins);

}  // namespace probearc::vmin
