#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <string>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "device/devices.hpp"
#include "device/extraction.hpp"

using namespace probearc;
using namespace probearc::device;

namespace {

constexpr double kVdd = 1.2;
constexpr double kNan = std::numeric_limits<double>::quiet_NaN();
constexpr double kInfinity = std::numeric_limits<double>::infinity();

// SYNTHETIC SWEEPS
// Exponential up to the threshold, square law above it. The square law starts
// with the slope of the exponential, so the curve is smooth at the threshold
// and its log slope above it never exceeds the one below.
Sweep synthetic(double threshold, double swing, double threshold_current) {
  Sweep sweep;
  sweep.start = 0;
  sweep.step = kGateStep;
  double slope = std::log(10.0) / swing;
  for (int k = 0; k <= 1200; ++k) {
    double above = sweep.gate(k) - threshold;
    double factor = 1.0 + slope * above / 2.0;
    sweep.current.push_back(above <= 0 ? threshold_current * std::pow(10.0, above / swing)
                                       : threshold_current * factor * factor);
  }
  return sweep;
}

// Pure exponential whose swing is `first` up to `kink`, `second` from there to
// `change` and `last` above `change`
Sweep kinked(double first, double kink, double second, double change, double last) {
  Sweep sweep;
  sweep.start = 0;
  sweep.step = kGateStep;
  for (int k = 0; k <= 1200; ++k) {
    double gate = sweep.gate(k);
    double decades = std::min(gate, kink) / first + std::clamp(gate - kink, 0.0, change - kink) / second +
                     std::max(gate - change, 0.0) / last;
    sweep.current.push_back(1e-12 * std::pow(10.0, decades));
  }
  return sweep;
}

struct DeviceCase {
  std::string name;
  Geometry geometry;
  double vt_lin, swing, lambda;
};

const DeviceCase kNfetLike{"nfet-like", {0.74e-6, 0.13e-6, 1}, 0.4537, 0.0843, 0.0641};
const DeviceCase kPfetLike{"pfet-like", {1.12e-6, 0.13e-6, 1}, 0.3871, 0.0967, 0.0418};

struct CaseSweeps {
  Sweep linear, saturated;
  double vt_sat, ioff;
};

CaseSweeps sweeps_of(const DeviceCase& device) {
  double target = kThresholdCurrent * device.geometry.w / device.geometry.l;
  CaseSweeps sweeps;
  sweeps.vt_sat = device.vt_lin - device.lambda * (kVdd - kLinearVds);
  sweeps.linear = synthetic(device.vt_lin, device.swing, target);
  sweeps.saturated = synthetic(sweeps.vt_sat, device.swing, target);
  sweeps.ioff = sweeps.saturated.current.front();
  return sweeps;
}

void expect_recovered(const DeviceCase& device) {
  SCOPED_TRACE(device.name);
  CaseSweeps sweeps = sweeps_of(device);
  Terms terms = extract(sweeps.linear, sweeps.saturated, device.geometry, kLinearVds, kVdd, sweeps.ioff, device.name);

  EXPECT_DOUBLE_EQ(terms.target_current, 100e-9 * device.geometry.w / device.geometry.l);
  EXPECT_NEAR(terms.vt_lin, device.vt_lin, 0.001);
  EXPECT_NEAR(terms.vt_sat, sweeps.vt_sat, 0.001);
  EXPECT_NEAR(terms.swing, device.swing, 0.01 * device.swing);
  EXPECT_LT(terms.swing_gate, terms.vt_lin);
  EXPECT_DOUBLE_EQ(terms.n, terms.swing / 0.060);
  EXPECT_NEAR(terms.n, device.swing / 0.060, 0.01 * device.swing / 0.060);
  EXPECT_NEAR(terms.lambda, device.lambda, 0.01 * device.lambda);
  EXPECT_DOUBLE_EQ(terms.h, 1.0 + terms.lambda);
  EXPECT_NEAR(terms.h, 1.0 + device.lambda, 0.01 * device.lambda);
  EXPECT_EQ(terms.ioff, sweeps.ioff);
  EXPECT_DOUBLE_EQ(terms.beta,
                   beta_equation_4(terms.target_current, sweeps.ioff, terms.lambda, kVdd, terms.n, terms.vt_sat));
}

}  // namespace

// EXTRACTION OF SYNTHETIC DEVICES
TEST(Extract, RecoversTheNfetLikeSet) { expect_recovered(kNfetLike); }

TEST(Extract, RecoversThePfetLikeSet) { expect_recovered(kPfetLike); }

TEST(Extract, LinearAndSaturatedSweepsSwappedGiveNegativeLambda) {
  CaseSweeps sweeps = sweeps_of(kNfetLike);
  Terms terms = extract(sweeps.saturated, sweeps.linear, kNfetLike.geometry, kLinearVds, kVdd, sweeps.ioff, "swapped");
  EXPECT_NEAR(terms.lambda, -kNfetLike.lambda, 0.01 * kNfetLike.lambda);
}

TEST(Extract, GarbledIoffThrows) {
  CaseSweeps sweeps = sweeps_of(kNfetLike);
  for (double ioff : {kNan, kInfinity, -1e-12}) {
    SCOPED_TRACE(ioff);
    EXPECT_THROW(extract(sweeps.linear, sweeps.saturated, kNfetLike.geometry, kLinearVds, kVdd, ioff, "ioff"), Error);
  }
}

// EQUATION (4)
TEST(BetaEquation4, MatchesTheEquationWrittenOutAndAHandValue) {
  const double target = 769.23e-9, ioff = 22.8e-12, lambda = 0.0643, vdd = 1.2, n = 1.405, vt_sat = 0.3792;
  const double phi_t = kThermalVoltage;
  double written_out =
      (target - ioff) / (std::exp(lambda * vdd / (n * phi_t)) * (std::exp(vt_sat / (n * phi_t)) - 1.0));
  double beta = beta_equation_4(target, ioff, lambda, vdd, n, vt_sat);
  EXPECT_NEAR(beta, written_out, 1e-12 * written_out);

  // 2.4866e-12 from Python's math.exp with phi_t = 1.380649e-23 * 298.15 / 1.602176634e-19
  EXPECT_NEAR(beta, 2.49e-12, 0.005e-12);
}

// EQUATION (2)
TEST(Equation2, CorrectedFormPositiveAndPrintedFormNegative) {
  for (double vds : {1e-9, 1e-6, 1e-3, kLinearVds, 0.6, kVdd}) {
    for (double vgs : {0.0, 0.3, 0.9}) {
      SCOPED_TRACE("Vds " + std::to_string(vds) + " Vgs " + std::to_string(vgs));
      EXPECT_GT(equation_2(2.486e-12, vgs, vds, 0.0641, 1.405, false), 0.0);
      EXPECT_LT(equation_2(2.486e-12, vgs, vds, 0.0641, 1.405, true), 0.0);
    }
  }
}

TEST(Equation2, CorrectedFormAtAHandPoint) {
  // 9.47140e-09 A from Python: beta exp((Vgs + lambda Vds) / (n phi_t)) (1 - exp(-Vds / phi_t))
  EXPECT_NEAR(equation_2(2.486e-12, 0.3, 0.05, 0.0641, 1.405, false), 9.4714e-9, 0.0001e-9);
}

TEST(Equation2, ThresholdAndZeroGateDifferByTargetLessIoff) {
  const double target = 769.23e-9, ioff = 22.8e-12, lambda = 0.0643, n = 1.405, vt_sat = 0.3792;
  double beta = beta_equation_4(target, ioff, lambda, kVdd, n, vt_sat);

  // 1 - exp(-VDD / phi_t) is 1 to double precision
  double at_threshold = equation_2(beta, vt_sat, kVdd, lambda, n, false);
  double at_zero = equation_2(beta, 0.0, kVdd, lambda, n, false);
  EXPECT_NEAR(at_threshold - at_zero, target - ioff, 1e-6 * (target - ioff));
}

// THRESHOLD CURRENT
TEST(ConstantCurrentThreshold, CurveThatNeverReachesTheTargetThrows) {
  Sweep sweep = synthetic(0.4537, 0.0843, 1e-7);
  EXPECT_THROW(constant_current_threshold(sweep, 10.0 * sweep.current.back(), "never"), Error);

  // Sweeps of a device 1000 times narrower than the geometry handed over
  CaseSweeps sweeps = sweeps_of({"narrow", {0.74e-9, 0.13e-6, 1}, 0.4537, 0.0843, 0.0641});
  EXPECT_THROW(extract(sweeps.linear, sweeps.saturated, kNfetLike.geometry, kLinearVds, kVdd, sweeps.ioff, "never"),
               Error);
}

TEST(ConstantCurrentThreshold, CurveThatStartsAboveTheTargetThrows) {
  Sweep sweep = synthetic(-0.05, 0.0843, 569e-9);
  EXPECT_THROW(constant_current_threshold(sweep, 569e-9, "above"), Error);
  EXPECT_THROW(extract(sweep, sweep, kNfetLike.geometry, kLinearVds, kVdd, sweep.current.front(), "above"), Error);
}

TEST(ConstantCurrentThreshold, InterpolatedInLogOfCurrent) {
  Sweep decades{0, 0.1, {1e-9, 1e-8, 1e-7}};
  EXPECT_NEAR(constant_current_threshold(decades, std::pow(10.0, -7.5), "decades"), 0.15, 1e-9);
}

TEST(ConstantCurrentThreshold, JustInsideAndJustPastEachEnd) {
  Sweep sweep = synthetic(0.4537, 0.0843, 1e-7);
  double first = sweep.current.front(), last = sweep.current.back();

  EXPECT_THROW(constant_current_threshold(sweep, first, "first"), Error);
  EXPECT_NEAR(constant_current_threshold(sweep, first * (1 + 1e-9), "first"), 0.0, 1e-6);

  EXPECT_NEAR(constant_current_threshold(sweep, last, "last"), kVdd, 1e-6);
  EXPECT_THROW(constant_current_threshold(sweep, last * (1 + 1e-9), "last"), Error);
}

// MONOTONIC SWEEPS
TEST(CheckSweep, OnePointBelowItsNeighbourThrows) {
  CaseSweeps sweeps = sweeps_of(kNfetLike);
  EXPECT_NO_THROW(check_sweep(sweeps.linear, "clean"));

  Sweep dipped = sweeps.linear;
  dipped.current[300] = 0.5 * dipped.current[299];
  EXPECT_THROW(check_sweep(dipped, "dipped"), Error);
  EXPECT_THROW(extract(dipped, sweeps.saturated, kNfetLike.geometry, kLinearVds, kVdd, sweeps.ioff, "dipped"), Error);
  EXPECT_THROW(extract(sweeps.linear, dipped, kNfetLike.geometry, kLinearVds, kVdd, sweeps.ioff, "dipped"), Error);
}

TEST(CheckSweep, TooFewPointsOrAStepNotPositiveThrows) {
  Sweep three{0, 0.001, {1e-12, 2e-12, 4e-12}};
  EXPECT_NO_THROW(check_sweep(three, "three"));

  Sweep two{0, 0.001, {1e-12, 2e-12}};
  EXPECT_THROW(check_sweep(two, "two"), Error);

  Sweep flat = three;
  flat.step = 0;
  EXPECT_THROW(check_sweep(flat, "step zero"), Error);

  Sweep backwards = three;
  backwards.step = -0.001;
  EXPECT_THROW(check_sweep(backwards, "step negative"), Error);
}

// SWEEPS FROM THE DECK
TEST(SweepFromValues, CleanValuesGiveTheSweep) {
  std::map<std::string, double> values{
      {"id_0", 1e-12}, {"id_1", 2e-12}, {"id_2", 4e-12}, {"id_3", 8e-12}, {"id_4", 16e-12}, {"isoff", 3e-13}};
  Sweep sweep = sweep_from_values(values, 5, kGateStep, "clean");
  EXPECT_EQ(sweep.start, 0.0);
  EXPECT_EQ(sweep.step, kGateStep);
  ASSERT_EQ(sweep.current.size(), 5u);
  for (std::size_t k = 0; k < 5; ++k) EXPECT_EQ(sweep.current[k], values.at("id_" + std::to_string(k)));
  EXPECT_EQ(sweep_results(3), (std::vector<std::string>{"id_0", "id_1", "id_2"}));
}

TEST(SweepFromValues, MissingOrGarbledValueThrows) {
  const std::map<std::string, double> clean{
      {"id_0", 1e-12}, {"id_1", 2e-12}, {"id_2", 4e-12}, {"id_3", 8e-12}, {"id_4", 16e-12}};

  auto missing = clean;
  missing.erase("id_2");
  EXPECT_THROW(sweep_from_values(missing, 5, kGateStep, "missing"), Error);
  EXPECT_THROW(sweep_from_values(clean, 6, kGateStep, "one short"), Error);

  // Each bad value sits where the current still rises, so only its own check can catch it
  for (const auto& [name, value] : std::map<std::string, double>{{"id_2", kNan}, {"id_0", -1e-12}, {"id_4", kInfinity}}) {
    SCOPED_TRACE(name + " = " + std::to_string(value));
    auto garbled = clean;
    garbled[name] = value;
    EXPECT_THROW(sweep_from_values(garbled, 5, kGateStep, "garbled"), Error);
  }
}

// SUBTHRESHOLD SWING
TEST(SubthresholdSwing, KinkedCurveGivesTheSmallerSwingInBothArrangements) {
  Swing steep_second = subthreshold_swing(kinked(0.090, 0.2, 0.080, 0.4, 0.2), 0.4, "steep second");
  EXPECT_NEAR(steep_second.swing, 0.080, 1e-6);
  EXPECT_GT(steep_second.gate, 0.2);

  Swing steep_first = subthreshold_swing(kinked(0.080, 0.2, 0.090, 0.4, 0.2), 0.4, "steep first");
  EXPECT_NEAR(steep_first.swing, 0.080, 1e-6);
  EXPECT_LT(steep_first.gate, 0.2);
}

TEST(SubthresholdSwing, DifferencesPastTheLimitAreNotUsed) {
  // 90 mV/dec up to 0.3 V, 70 mV/dec above it
  Sweep sweep = kinked(0.090, 0.3, 0.070, 1.2, 0.070);
  Swing inside = subthreshold_swing(sweep, 0.3, "inside");
  EXPECT_NEAR(inside.swing, 0.090, 1e-6);
  EXPECT_LE(inside.gate + 0.005, 0.3 + 1e-9);

  // One more millivolt lets in a difference with 1 mV of the steep part: 10 mV / (9/90 + 1/70) decades
  EXPECT_NEAR(subthreshold_swing(sweep, 0.301, "past").swing, 0.0875, 1e-6);
}

// SECOND METHOD
TEST(FittedSwing, PureExponentialGivesItsSwing) {
  Sweep sweep = kinked(0.0843, 1.2, 0.0843, 1.2, 0.0843);
  EXPECT_NEAR(fitted_swing(sweep, 0.2037, 0.3537, "fit"), 0.0843, 0.001 * 0.0843);
}

TEST(FittedSwing, FewerThanThreePointsThrows) {
  Sweep sweep = kinked(0.0843, 1.2, 0.0843, 1.2, 0.0843);
  EXPECT_NO_THROW(fitted_swing(sweep, 0.100, 0.102, "three points"));
  EXPECT_THROW(fitted_swing(sweep, 0.100, 0.1015, "two points"), Error);
}
