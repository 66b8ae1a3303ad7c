#pragma once

#include <map>
#include <string>
#include <vector>

namespace probearc::characterise::detail {

// Deck lines that hold a set of inputs at their levels, one parameter each.
// After a transient the echo reads the first sample of each input; after an
// operating point the input is a scalar, which ngspice refuses to index.
struct SideText {
  std::string params, sources, alters, echoes, prints;
};
enum class Analysis { transient, operating_point };
SideText side_text(const std::map<std::string, bool>& side, double vdd, const std::string& tag,
                   Analysis analysis = Analysis::transient);
std::string port_list(const std::vector<std::string>& ports);   // rails as vdd and vss

// An edge has settled when its last level lies within 10% of VDD of its rail.
// With 20% and 80% slew thresholds the run stops exactly at that level, and the
// echo prints six significant digits, so the level is allowed 1 uV of print.
bool settled(double level, double rail, double vdd);

}  // namespace probearc::characterise::detail
