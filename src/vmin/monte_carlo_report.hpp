#pragma once

#include <optional>
#include <string>
#include <utility>
#include <vector>

#include "device/devices.hpp"
#include "device/equation.hpp"
#include "vmin/monte_carlo.hpp"
#include "vmin/vmin.hpp"

namespace probearc::vmin {

struct CornerMonteCarlo {
  Corner corner;
  double sigma_glob = 0;                                    // V, what equation (1) takes here
  std::vector<CellSamples> cells;
  std::vector<CellResult> nominal;                          // by cell
  std::vector<std::vector<device::ArcEstimate>> estimates;  // by cell, N = the sample count
  std::vector<std::pair<PairTest, PairTest>> pairs;         // nFET, pFET by cell
  device::Spread mismatch_reference;
  std::optional<device::Spread> global_reference;           // tt only
};

// Samples without a Vmin and failed pair tests
std::vector<std::string> monte_carlo_misses(const CornerMonteCarlo& corner);

std::string monte_carlo_report(const std::vector<CornerMonteCarlo>& corners, int samples, long first_seed,
                               const std::string& run);

}  // namespace probearc::vmin
