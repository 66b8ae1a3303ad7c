#include "spice/waveform.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

#include "common/error.hpp"
#include "spice/spice.hpp"

namespace probearc::spice {

namespace {

double crossing(const std::vector<double>& time, const std::vector<double>& share, double level) {
  for (std::size_t k = 1; k < share.size(); ++k)
    if (share[k] >= level) {
      if (share[k] == share[k - 1]) return time[k];
      return time[k - 1] + (level - share[k - 1]) * (time[k] - time[k - 1]) / (share[k] - share[k - 1]);
    }
  return time.back();
}

}  // namespace

double DriverWaveform::time_at(double level) const {
  if (!(level >= 0 && level <= 1)) throw Error("a driver waveform has no crossing at share " + deck_number(level));
  return crossing(time, share, level);
}

DriverWaveform straight_ramp() { return {{0.0, 1.0}, {0.0, 1.0}, "straight ramp"}; }

DriverWaveform driver_waveform_from(const std::vector<double>& time, const std::vector<double>& share,
                                    double slew_lower, double slew_upper, const std::string& source) {
  if (time.size() != share.size() || time.size() < 2) throw Error(source, "a driver waveform needs two points or more");
  if (!(slew_lower > 0 && slew_upper > slew_lower && slew_upper < 1))
    throw Error(source, "slew thresholds must lie in order inside the swing");
  if (share.front() != 0 || share.back() != 1) throw Error(source, "a driver waveform must run from share 0 to share 1");
  for (std::size_t k = 1; k < time.size(); ++k) {
    if (!std::isfinite(time[k]) || time[k] < time[k - 1]) throw Error(source, "driver waveform times must not fall");
    if (!(share[k] > share[k - 1])) throw Error(source, "driver waveform shares must rise at every point");
  }

  // Rescale so the slew thresholds lie (upper - lower) apart, from time 0
  const double span = crossing(time, share, slew_upper) - crossing(time, share, slew_lower);
  if (!(span > 0)) throw Error(source, "a driver waveform must take time between its slew thresholds");
  DriverWaveform waveform;
  waveform.source = source;
  waveform.share = share;
  for (double t : time) waveform.time.push_back((t - time.front()) * (slew_upper - slew_lower) / span);
  return waveform;
}

DriverWaveform read_driver_waveform(const std::string& path, double slew_lower, double slew_upper) {
  std::ifstream in(path);
  if (!in) throw Error(path, "cannot read the driver waveform");
  std::vector<double> time, share;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    double t, s;
    std::string rest;
    if (!(fields >> t)) {
      if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
      throw Error(path, number, "expected a time and a share");
    }
    if (!(fields >> s) || (fields >> rest)) throw Error(path, number, "expected a time and a share");
    time.push_back(t);
    share.push_back(s);
  }
  return driver_waveform_from(time, share, slew_lower, slew_upper, path);
}

std::string pwl_expression(const DriverWaveform& waveform, const std::string& start, const std::string& ramp,
                           const std::string& from, const std::string& to) {
  std::ostringstream out;
  for (std::size_t k = 0; k < waveform.time.size(); ++k) {
    if (k) out << " ";
    out << "{" << start << "+" << ramp << "*" << deck_number(waveform.time[k]) << "} {" << from << "+(" << to << "-" << from
        << ")*" << deck_number(waveform.share[k]) << "}";
  }
  return out.str();
}

std::string pwl_numbers(const DriverWaveform& waveform, double start, double ramp, double from, double to) {
  std::ostringstream out;
  for (std::size_t k = 0; k < waveform.time.size(); ++k) {
    if (k) out << " ";
    out << deck_number(start + ramp * waveform.time[k]) << " " << deck_number(from + (to - from) * waveform.share[k]);
  }
  return out.str();
}

}  // namespace probearc::spice
