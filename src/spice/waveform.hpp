#pragma once

#include <string>
#include <vector>

namespace probearc::spice {

// DRIVER WAVEFORM
// The input edge of every table, as shares of the swing against time. Times
// are in units of a straight ramp from rail to rail, scaled so that the edge
// spends exactly (upper - lower) of them between the slew thresholds, as a
// straight ramp does. A deck then keeps its ramp parameter (slew x derate over
// the threshold span) and places point k at t0 + ramp x time[k].
struct DriverWaveform {
  std::vector<double> time;                   // ramp units, from 0
  std::vector<double> share;                  // 0 to 1, rising
  std::string source;                         // file it was read from

  double duration() const { return time.back(); }
  double time_at(double level) const;         // first crossing of a share
};

DriverWaveform straight_ramp();

// Reads "time share" rows; '#' starts a comment. Shares must rise from 0 to
// 1 and times must not fall, or the file is refused.
DriverWaveform read_driver_waveform(const std::string& path, double slew_lower, double slew_upper);
DriverWaveform driver_waveform_from(const std::vector<double>& time, const std::vector<double>& share,
                                    double slew_lower, double slew_upper, const std::string& source);

// PWL pairs after the source's hold at its start level. The arguments are
// deck expressions, so a session can alter the ramp and levels per point.
std::string pwl_expression(const DriverWaveform& waveform, const std::string& start, const std::string& ramp,
                           const std::string& from, const std::string& to);
// The same edge with numbers, in seconds and volts.
std::string pwl_numbers(const DriverWaveform& waveform, double start, double ramp, double from, double to);

}  // namespace probearc::spice
