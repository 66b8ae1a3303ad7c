#pragma once

#include <optional>
#include <string>
#include <vector>

namespace probearc::device {

// kT/q at 25 C
constexpr double kThermalVoltage = 1.380649e-23 * 298.15 / 1.602176634e-19;

// The method prints n = SS / 60 mV, not SS over phi_t ln 10 (59.16 mV at 25 C)
constexpr double kSwingPerUnitN = 0.060;

// Constant-current threshold criterion, scaled by W/L
constexpr double kThresholdCurrent = 100e-9;

// SWEEPS
// Magnitude of the drain current against the magnitude of Vgs on an even grid.
struct Sweep {
  double start = 0, step = 0;                 // V
  std::vector<double> current;                // A
  double gate(std::size_t index) const { return start + step * static_cast<double>(index); }
};

// Throws for fewer than three points, a step that is not positive, a value that
// is negative or not finite, and any fall of the current as Vgs rises.
void check_sweep(const Sweep& sweep, const std::string& label);

// Vgs at which the current first reaches `current`, interpolated in log10(Id).
// Throws when the sweep starts at or above it or never reaches it.
double constant_current_threshold(const Sweep& sweep, double current, const std::string& label);

// Smallest dVgs/dlog10(Id), taken as a central difference over 10 mV, among
// the points whose whole difference lies below `below`. V per decade.
struct Swing {
  double swing = 0;
  double gate = 0;                            // centre of the steepest difference
};
Swing subthreshold_swing(const Sweep& sweep, double below, const std::string& label);

// Second method: least-squares slope of log10(Id) over [from, to], as V per decade
double fitted_swing(const Sweep& sweep, double from, double to, const std::string& label);

// TERMS OF ONE DEVICE
struct Geometry {
  double w = 0, l = 0;                        // m, w over every finger
  int ng = 1;
};

struct Terms {
  double target_current = 0;                  // 100 nA times W/L
  double vt_lin = 0, vt_sat = 0;              // V, magnitudes
  double swing = 0, swing_gate = 0;           // V/decade at Vds = 50 mV, and where
  double n = 0;                               // swing over 60 mV
  double lambda = 0, h = 0;
  double ioff = 0;                            // source current at Vgs = 0, |Vds| = VDD
  double beta = 0;                            // equation (4), A
};

// Throws when any term comes out not finite, or lambda's voltage span is not positive
Terms extract(const Sweep& linear, const Sweep& saturated, const Geometry& geometry, double vds_linear,
              double vdd, double ioff, const std::string& label);

// Equation (4) with Vsat read as Vt,sat
double beta_equation_4(double target_current, double ioff, double lambda, double vdd, double n, double vt_sat);

// Equation (2). As printed its last factor is 1 - exp(Vds / phi_t), negative
// for every positive Vds; `as_printed` false uses 1 - exp(-Vds / phi_t).
double equation_2(double beta, double vgs, double vds, double lambda, double n, bool as_printed);

}  // namespace probearc::device
