#include "device/extraction.hpp"

#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace probearc::device {

namespace {

void require_finite(double value, const std::string& name, const std::string& label) {
  if (!std::isfinite(value)) throw Error(label + ": " + name + " is not finite (" + six_digits(value) + ")");
}

}  // namespace

void check_sweep(const Sweep& sweep, const std::string& label) {
  if (sweep.current.size() < 3) throw Error(label + ": a sweep needs at least three points");
  if (!std::isfinite(sweep.start) || !std::isfinite(sweep.step) || !(sweep.step > 0))
    throw Error(label + ": the gate step must be positive and finite, got " + six_digits(sweep.step));
  for (std::size_t k = 0; k < sweep.current.size(); ++k) {
    double value = sweep.current[k];
    if (!std::isfinite(value) || value < 0)
      throw Error(label + ": current " + six_digits(value) + " at Vgs " + six_digits(sweep.gate(k)) + " V is not a finite magnitude");
    if (k > 0 && value < sweep.current[k - 1])
      throw Error(label + ": current falls from " + six_digits(sweep.current[k - 1]) + " to " + six_digits(value) + " at Vgs " +
                  six_digits(sweep.gate(k)) + " V");
  }
}

double constant_current_threshold(const Sweep& sweep, double current, const std::string& label) {
  check_sweep(sweep, label);
  if (!(current > 0) || !std::isfinite(current)) throw Error(label + ": threshold current must be positive");
  if (sweep.current[0] >= current)
    throw Error(label + ": current at the first gate voltage " + six_digits(sweep.gate(0)) + " V is already " +
                six_digits(sweep.current[0]) + " A, at or above " + six_digits(current) + " A");
  for (std::size_t k = 1; k < sweep.current.size(); ++k) {
    if (sweep.current[k] < current) continue;
    double low = std::log10(sweep.current[k - 1]);
    double high = std::log10(sweep.current[k]);
    double share = (std::log10(current) - low) / (high - low);
    double gate = sweep.gate(k - 1) + share * sweep.step;
    require_finite(gate, "threshold voltage", label);
    return gate;
  }
  throw Error(label + ": current never reaches " + six_digits(current) + " A (largest " + six_digits(sweep.current.back()) +
              " A at " + six_digits(sweep.gate(sweep.current.size() - 1)) + " V)");
}

Swing subthreshold_swing(const Sweep& sweep, double below, const std::string& label) {
  check_sweep(sweep, label);
  long half = std::max(1L, std::lround(0.005 / sweep.step));
  Swing best;
  bool found = false;
  long count = static_cast<long>(sweep.current.size());
  for (long k = half; k + half < count; ++k) {
    if (sweep.gate(k + half) > below + 1e-12) break;
    double low = sweep.current[k - half], high = sweep.current[k + half];
    if (!(low > 0)) continue;
    double decades = std::log10(high) - std::log10(low);
    if (!(decades > 0)) continue;
    double swing = 2.0 * half * sweep.step / decades;
    if (!found || swing < best.swing) {
      best = {swing, sweep.gate(k)};
      found = true;
    }
  }
  if (!found) throw Error(label + ": no rising 10 mV step of the current lies below " + six_digits(below) + " V");
  return best;
}

double fitted_swing(const Sweep& sweep, double from, double to, const std::string& label) {
  check_sweep(sweep, label);
  double count = 0, sum_x = 0, sum_y = 0, sum_xx = 0, sum_xy = 0;
  for (std::size_t k = 0; k < sweep.current.size(); ++k) {
    double gate = sweep.gate(k);
    if (gate < from - 1e-12 || gate > to + 1e-12) continue;
    if (!(sweep.current[k] > 0)) throw Error(label + ": zero current at " + six_digits(gate) + " V inside the fit");
    double y = std::log10(sweep.current[k]);
    count += 1;
    sum_x += gate;
    sum_y += y;
    sum_xx += gate * gate;
    sum_xy += gate * y;
  }
  if (count < 3) throw Error(label + ": fewer than three points between " + six_digits(from) + " and " + six_digits(to) + " V");
  double slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
  if (!(slope > 0)) throw Error(label + ": log10(Id) does not rise between " + six_digits(from) + " and " + six_digits(to) + " V");
  return 1.0 / slope;
}

double beta_equation_4(double target_current, double ioff, double lambda, double vdd, double n, double vt_sat) {
  double scale = n * kThermalVoltage;
  return (target_current - ioff) / (std::exp(lambda * vdd / scale) * (std::exp(vt_sat / scale) - 1.0));
}

double equation_2(double beta, double vgs, double vds, double lambda, double n, bool as_printed) {
  double scale = n * kThermalVoltage;
  double drain = as_printed ? 1.0 - std::exp(vds / kThermalVoltage) : 1.0 - std::exp(-vds / kThermalVoltage);
  return beta * std::exp((vgs + lambda * vds) / scale) * drain;
}

Terms extract(const Sweep& linear, const Sweep& saturated, const Geometry& geometry, double vds_linear, double vdd,
              double ioff, const std::string& label) {
  if (!(geometry.w > 0) || !(geometry.l > 0) || geometry.ng < 1) throw Error(label + ": device geometry is not positive");
  if (!(vdd > vds_linear)) throw Error(label + ": VDD " + six_digits(vdd) + " V is not above the linear Vds " + six_digits(vds_linear) + " V");
  require_finite(ioff, "Ioff", label);
  if (ioff < 0) throw Error(label + ": Ioff " + six_digits(ioff) + " A is negative");

  Terms terms;
  terms.target_current = kThresholdCurrent * geometry.w / geometry.l;
  terms.vt_lin = constant_current_threshold(linear, terms.target_current, label + " at |Vds| " + six_digits(vds_linear) + " V");
  terms.vt_sat = constant_current_threshold(saturated, terms.target_current, label + " at |Vds| " + six_digits(vdd) + " V");

  Swing swing = subthreshold_swing(linear, terms.vt_lin, label + " at |Vds| " + six_digits(vds_linear) + " V");
  terms.swing = swing.swing;
  terms.swing_gate = swing.gate;
  terms.n = terms.swing / kSwingPerUnitN;
  terms.lambda = (terms.vt_lin - terms.vt_sat) / (vdd - vds_linear);
  terms.h = 1.0 + terms.lambda;
  terms.ioff = ioff;
  terms.beta = beta_equation_4(terms.target_current, ioff, terms.lambda, vdd, terms.n, terms.vt_sat);

  require_finite(terms.n, "n", label);
  require_finite(terms.lambda, "lambda", label);
  require_finite(terms.beta, "beta", label);
  if (!(terms.beta > 0)) throw Error(label + ": beta " + six_digits(terms.beta) + " A is not positive");
  return terms;
}

}  // namespace probearc::device
