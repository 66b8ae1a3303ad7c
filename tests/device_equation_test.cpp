#include <algorithm>
#include <cmath>
#include <limits>
#include <string>
#include <utility>
#include <vector>

#include <gtest/gtest.h>

#include "arcs/discovery.hpp"
#include "common/error.hpp"
#include "device/equation.hpp"
#include "netlist/netlist.hpp"
#include "switchlevel/model.hpp"

using namespace probearc;
using namespace probearc::device;
using netlist::Polarity;

namespace {

constexpr double kNan = std::numeric_limits<double>::quiet_NaN();
constexpr double kInfinity = std::numeric_limits<double>::infinity();
constexpr double kSigmaGlob = 0.1259, kSigmaMm = 0.0383;
constexpr int kSamples = 200;

EquationInput hand_input() {
  EquationInput input;
  input.vtsum = 0.7627;
  input.sigma_glob = kSigmaGlob;
  input.sigma_mm = kSigmaMm;
  input.h = 1.0614;
  input.n = 1.442;
  input.beta_p = 4.992e-12;
  input.beta_n = 2.486e-12;
  input.samples = kSamples;
  return input;
}

// Equation (1) without C, written out
double without_c_by_hand(double vtsum, double n, double h, double beta_p, double beta_n) {
  double threshold = (vtsum + kSigmaGlob) / std::sqrt(2.0);
  double mismatch = 2.0 * kSigmaMm / (3.0 * h) * std::sqrt(M_PI * std::log(kSamples / 2.0) / 2.0);
  double b = n / 4.0 * kThermalVoltage * std::log(beta_p / beta_n);
  return threshold + mismatch + std::fabs(b) / h;
}

void expect_no_nan(const EquationTerms& terms) {
  EXPECT_FALSE(std::isnan(terms.threshold));
  EXPECT_FALSE(std::isnan(terms.mismatch));
  EXPECT_FALSE(std::isnan(terms.b));
  EXPECT_FALSE(std::isnan(terms.without_c));
  EXPECT_FALSE(terms.c.has_value());
  EXPECT_FALSE(terms.vmin.has_value());
}

// KIT AND HAND-BUILT CELLS
switchlevel::Model kit_model(const std::string& name) {
  return switchlevel::Model(netlist::read_cell(netlist::default_netlist_path(), name));
}

netlist::Device fet(const std::string& name, const std::string& drain, const std::string& gate,
                    const std::string& source, double width) {
  netlist::Device device;
  device.name = name;
  device.polarity = name.at(0) == 'P' ? Polarity::P : Polarity::N;
  device.model = device.polarity == Polarity::P ? "sg13_lv_pmos" : "sg13_lv_nmos";
  device.drain = drain;
  device.gate = gate;
  device.source = source;
  device.bulk = device.polarity == Polarity::P ? "VDD" : "VSS";
  device.w = width;
  device.l = 0.13e-6;
  device.file = "hand";
  return device;
}

// NAND2 whose two series nFETs differ in width
switchlevel::Model uneven_nand2() {
  netlist::Cell cell;
  cell.name = "uneven_nand2";
  cell.ports = {"Y", "A", "B", "VDD", "VSS"};
  cell.devices = {fet("P1", "Y", "B", "VDD", 1.12e-6), fet("P0", "Y", "A", "VDD", 1.12e-6),
                  fet("N1", "net1", "B", "VSS", 0.84e-6), fet("N0", "Y", "A", "net1", 0.74e-6)};
  cell.file = "hand";
  cell.line = 1;
  return switchlevel::Model(cell);
}

Terms terms_of(double vt_sat, double n, double h, double beta) {
  Terms terms;
  terms.vt_sat = vt_sat;
  terms.n = n;
  terms.h = h;
  terms.beta = beta;
  return terms;
}

const DeviceKey kNfetKey = key_of(Polarity::N, 0.74e-6, 0.13e-6, 1);
const DeviceKey kWideNfetKey = key_of(Polarity::N, 0.84e-6, 0.13e-6, 1);
const DeviceKey kPfetKey = key_of(Polarity::P, 1.12e-6, 0.13e-6, 1);

const ArcEstimate& arc_from(const std::vector<ArcEstimate>& estimates, const std::string& related_pin,
                            const std::string& when) {
  auto found = std::find_if(estimates.begin(), estimates.end(), [&](const ArcEstimate& estimate) {
    return estimate.related_pin == related_pin && estimate.when == when;
  });
  if (found == estimates.end()) throw Error("no arc from " + related_pin + " when '" + when + "'");
  return *found;
}

}  // namespace

// EQUATION (1)
TEST(Equation1, TermsAtAHandCheckedPoint) {
  EquationTerms terms = equation_1(hand_input());

  // Values from Python's math module with phi_t = 1.380649e-23 * 298.15 / 1.602176634e-19:
  // threshold (0.7627 + 0.1259) / sqrt(2), mismatch 2 * 0.0383 / (3 * 1.0614) * sqrt(pi ln(100) / 2),
  // B 1.442 / 4 * phi_t * ln(4.992 / 2.486), without C threshold + mismatch + |B| / 1.0614
  EXPECT_NEAR(terms.threshold, 0.628335, 1e-6);
  EXPECT_NEAR(terms.mismatch, 0.0647010, 1e-7);
  EXPECT_NEAR(terms.b, 0.00645723, 1e-8);
  EXPECT_NEAR(terms.without_c, 0.699120, 1e-6);
}

TEST(Equation1, SwappedBetasFlipBAndKeepTheSum) {
  EquationInput input = hand_input();
  EquationTerms forward = equation_1(input);
  std::swap(input.beta_p, input.beta_n);
  EquationTerms swapped = equation_1(input);

  EXPECT_LT(swapped.b, 0.0);
  EXPECT_DOUBLE_EQ(swapped.b, -forward.b);
  EXPECT_DOUBLE_EQ(swapped.without_c, forward.without_c);
}

TEST(Equation1, CRefusedAtAndBelowTwo) {
  for (double n : {1.99, 2.00}) {
    SCOPED_TRACE(n);
    EquationInput input = hand_input();
    input.n = n;
    EquationTerms terms = equation_1(input);
    expect_no_nan(terms);
    EXPECT_NE(terms.c_note.find("not evaluable as printed"), std::string::npos) << terms.c_note;
  }

  EquationInput below = hand_input();
  below.n = 1.99;
  EXPECT_NE(equation_1(below).c_note.find("n = 1.99 "), std::string::npos);
  EquationInput at = hand_input();
  at.n = 2.0;
  EXPECT_NE(equation_1(at).c_note.find("n = 2 "), std::string::npos);
}

TEST(Equation1, CEvaluatedJustAboveTwo) {
  EquationInput input = hand_input();
  input.n = 2.01;
  EquationTerms terms = equation_1(input);
  ASSERT_TRUE(terms.c.has_value());
  ASSERT_TRUE(terms.vmin.has_value());
  EXPECT_TRUE(terms.c_note.empty());

  // -5.47747 V from Python: 20 * 2.01 * phi_t * ln(1 - 2 / 2.01)
  EXPECT_DOUBLE_EQ(*terms.c, 20.0 * 2.01 * kThermalVoltage * std::log(1.0 - 2.0 / 2.01));
  EXPECT_NEAR(*terms.c, -5.47747, 1e-5);
  EXPECT_NEAR(*terms.vmin, terms.without_c - std::fabs(terms.b) / input.h + (*terms.c + std::fabs(terms.b)) / input.h,
              1e-12);
}

TEST(Equation1, NanInAnyInputThrows) {
  std::vector<std::pair<std::string, double EquationInput::*>> fields{
      {"vtsum", &EquationInput::vtsum}, {"sigma_glob", &EquationInput::sigma_glob},
      {"sigma_mm", &EquationInput::sigma_mm}, {"h", &EquationInput::h}, {"n", &EquationInput::n},
      {"beta_p", &EquationInput::beta_p}, {"beta_n", &EquationInput::beta_n}};
  for (const auto& [name, field] : fields) {
    SCOPED_TRACE(name);
    EquationInput input = hand_input();
    input.*field = kNan;
    EXPECT_THROW(equation_1(input), Error);
  }
  EquationInput infinite = hand_input();
  infinite.vtsum = kInfinity;
  EXPECT_THROW(equation_1(infinite), Error);
}

TEST(Equation1, SamplesBelowThreeThrow) {
  EquationInput input = hand_input();
  input.samples = 3;
  EXPECT_NO_THROW(equation_1(input));
  input.samples = 2;
  EXPECT_THROW(equation_1(input), Error);
}

TEST(Equation1, BetaZeroOrNegativeThrows) {
  for (double beta : {0.0, -2.486e-12}) {
    SCOPED_TRACE(beta);
    EquationInput p = hand_input();
    p.beta_p = beta;
    EXPECT_THROW(equation_1(p), Error);
    EquationInput n = hand_input();
    n.beta_n = beta;
    EXPECT_THROW(equation_1(n), Error);
  }
}

// HIGHEST
TEST(Highest, UnequalValuesInBothOrders) {
  EXPECT_EQ(highest({0.31, 0.47}, "rising"), 1u);
  EXPECT_EQ(highest({0.47, 0.31}, "falling"), 0u);
  EXPECT_EQ(highest({0.31, 0.52, 0.47}, "middle"), 1u);
}

TEST(Highest, TiesPickTheFirst) {
  EXPECT_EQ(highest({0.47, 0.47}, "tie"), 0u);
  EXPECT_EQ(highest({0.31, 0.47, 0.47}, "tie"), 1u);
}

TEST(Highest, NotFiniteOrEmptyThrows) {
  EXPECT_THROW(highest({kNan, 0.31, 0.47}, "first"), Error);
  EXPECT_THROW(highest({0.31, kNan, 0.47}, "middle"), Error);
  EXPECT_THROW(highest({0.31, 0.47, kNan}, "last"), Error);
  EXPECT_THROW(highest({0.31, kInfinity}, "infinite"), Error);
  EXPECT_THROW(highest({-kInfinity, 0.31}, "minus infinite"), Error);
  EXPECT_THROW(highest({}, "empty"), Error);
}

// NETWORK CONDUCTANCE
TEST(NetworkConductance, SeriesAndParallel) {
  EXPECT_NEAR(network_conductance({{"A", "m", 2e-12}, {"m", "B", 5e-12}}, "A", "B"), 2e-12 * 5e-12 / 7e-12, 1e-24);
  EXPECT_NEAR(network_conductance({{"A", "m", 2e-12}, {"m", "B", 5e-12}}, "B", "A"), 2e-12 * 5e-12 / 7e-12, 1e-24);
  EXPECT_NEAR(network_conductance({{"A", "B", 2e-12}, {"B", "A", 5e-12}}, "A", "B"), 7e-12, 1e-24);
}

TEST(NetworkConductance, UnbalancedBridge) {
  // 907/257 from the node equations of C and D solved with Python's fractions
  std::vector<Conductor> bridge{{"A", "C", 2e-12}, {"A", "D", 3e-12}, {"C", "B", 5e-12}, {"D", "B", 7e-12},
                                {"C", "D", 11e-12}};
  EXPECT_NEAR(network_conductance(bridge, "A", "B"), 907.0 / 257.0 * 1e-12, 1e-24);
}

TEST(NetworkConductance, DanglingConductorChangesNothing) {
  std::vector<Conductor> series{{"A", "m", 2e-12}, {"m", "B", 5e-12}};
  double plain = network_conductance(series, "A", "B");

  auto dangling = series;
  dangling.push_back({"m", "x", 3e-12});
  EXPECT_NEAR(network_conductance(dangling, "A", "B"), plain, 1e-24);

  auto island = series;
  island.push_back({"p", "q", 3e-12});
  EXPECT_NEAR(network_conductance(island, "A", "B"), plain, 1e-24);
}

TEST(NetworkConductance, BadNetworksThrow) {
  EXPECT_THROW(network_conductance({{"A", "m", 2e-12}, {"n", "B", 5e-12}}, "A", "B"), Error);
  EXPECT_THROW(network_conductance({{"A", "m", 2e-12}, {"m", "B", 5e-12}}, "A", "A"), Error);
  EXPECT_THROW(network_conductance({{"A", "m", 2e-12}, {"m", "B", 5e-12}}, "A", "C"), Error);
  EXPECT_THROW(network_conductance({{"A", "m", 0.0}, {"m", "B", 5e-12}}, "A", "B"), Error);
  EXPECT_THROW(network_conductance({{"A", "m", 2e-12}, {"m", "B", kNan}}, "A", "B"), Error);
}

// ARC ESTIMATES
TEST(ArcEstimates, KitInverter) {
  auto model = kit_model("sg13g2_inv_1");
  auto discovery = arcs::discover(model);
  TermTable table{{kNfetKey, terms_of(0.3914, 1.427, 1.0641, 3.172e-12)},
                  {kPfetKey, terms_of(0.3587, 1.518, 1.0418, 1.904e-12)}};

  auto estimates = arc_estimates(model, discovery, table, kSigmaGlob, kSigmaMm, kSamples);
  ASSERT_EQ(estimates.size(), 1u);
  const ArcEstimate& arc = estimates[0];
  EXPECT_EQ(arc.pairs, 1);
  EXPECT_DOUBLE_EQ(arc.up.beta, 1.904e-12);
  EXPECT_DOUBLE_EQ(arc.down.beta, 3.172e-12);
  EXPECT_DOUBLE_EQ(arc.up.vt_sat, 0.3587);
  EXPECT_DOUBLE_EQ(arc.down.vt_sat, 0.3914);

  double expected = without_c_by_hand(0.3587 + 0.3914, (1.518 + 1.427) / 2, (1.0418 + 1.0641) / 2, 1.904e-12, 3.172e-12);
  EXPECT_NEAR(arc.terms.without_c, expected, 1e-12);
}

TEST(ArcEstimates, KitNand2PullDownIsTwoNfetsInSeries) {
  auto model = kit_model("sg13g2_nand2_1");
  auto discovery = arcs::discover(model);
  TermTable table{{kNfetKey, terms_of(0.3914, 1.427, 1.0641, 3.172e-12)},
                  {kPfetKey, terms_of(0.3587, 1.518, 1.0418, 1.904e-12)}};

  auto estimates = arc_estimates(model, discovery, table, kSigmaGlob, kSigmaMm, kSamples);
  const ArcEstimate& arc = arc_from(estimates, "A", "");
  EXPECT_EQ(arc.down.devices.size(), 2u);
  EXPECT_EQ(arc.up.devices.size(), 1u);

  // Both nFETs of the kit cell share one geometry, so b1 = b2
  EXPECT_NEAR(arc.down.beta, 3.172e-12 * 3.172e-12 / (3.172e-12 + 3.172e-12), 1e-9 * 3.172e-12);
  EXPECT_DOUBLE_EQ(arc.up.beta, 1.904e-12);

  double expected = without_c_by_hand(0.3587 + 0.3914, (1.518 + 1.427) / 2, (1.0418 + 1.0641) / 2, 1.904e-12,
                                      3.172e-12 / 2);
  EXPECT_NEAR(arc.terms.without_c, expected, 1e-9);
}

TEST(ArcEstimates, SeriesNfetsOfUnequalTermsInBothOrders) {
  auto model = uneven_nand2();
  auto discovery = arcs::discover(model);
  const double narrow_beta = 3.172e-12, wide_beta = 4.417e-12;
  Terms pfet = terms_of(0.3587, 1.518, 1.0418, 1.904e-12);

  // Highest Vt,sat on N0 (narrow), then on N1 (wide)
  TermTable narrow_decides{{kNfetKey, terms_of(0.4021, 1.433, 1.0652, narrow_beta)},
                           {kWideNfetKey, terms_of(0.3893, 1.411, 1.0617, wide_beta)},
                           {kPfetKey, pfet}};
  TermTable wide_decides{{kNfetKey, terms_of(0.3893, 1.411, 1.0617, narrow_beta)},
                         {kWideNfetKey, terms_of(0.4021, 1.433, 1.0652, wide_beta)},
                         {kPfetKey, pfet}};

  for (const auto& [table, deciding] : {std::pair{narrow_decides, "N0"}, std::pair{wide_decides, "N1"}}) {
    SCOPED_TRACE(deciding);
    auto estimates = arc_estimates(model, discovery, table, kSigmaGlob, kSigmaMm, kSamples);
    const ArcEstimate& arc = arc_from(estimates, "A", "");
    EXPECT_EQ(arc.down.devices, (std::vector<std::string>{"N0", "N1"}));
    EXPECT_EQ(arc.down.deciding, deciding);
    EXPECT_DOUBLE_EQ(arc.down.vt_sat, 0.4021);
    EXPECT_DOUBLE_EQ(arc.down.n, 1.433);
    EXPECT_DOUBLE_EQ(arc.down.h, 1.0652);
    EXPECT_NEAR(arc.down.beta, narrow_beta * wide_beta / (narrow_beta + wide_beta), 1e-9 * narrow_beta);
  }
}

TEST(ArcEstimates, MissingGeometryThrows) {
  auto model = kit_model("sg13g2_inv_1");
  auto discovery = arcs::discover(model);
  TermTable no_pfet{{kNfetKey, terms_of(0.3914, 1.427, 1.0641, 3.172e-12)}};
  TermTable no_nfet{{kPfetKey, terms_of(0.3587, 1.518, 1.0418, 1.904e-12)}};
  EXPECT_THROW(arc_estimates(model, discovery, no_pfet, kSigmaGlob, kSigmaMm, kSamples), Error);
  EXPECT_THROW(arc_estimates(model, discovery, no_nfet, kSigmaGlob, kSigmaMm, kSamples), Error);
}

// A1 to Y of a221oi with A2 = 1 and C1 = 0 is held high through P0, P2 and
// P1 or P4 or both, depending on B1 and B2, and low through N0 and N1.
TEST(ArcEstimates, HighestPairInEitherOrderOfSideStates) {
  auto model = kit_model("sg13g2_a221oi_1");
  const double pfet_beta = 1.904e-12, nfet_beta = 3.172e-12;
  const Terms nfet = terms_of(0.3914, 1.427, 1.0641, nfet_beta);

  // With a strong pFET the widest pull-up is worst, with a weak one a single path is
  for (double beta_p : {10 * pfet_beta, pfet_beta / 10}) {
    TermTable table{{kNfetKey, nfet}, {kPfetKey, terms_of(0.3587, 1.518, 1.0418, beta_p)}};

    std::vector<double> direct;
    for (double up : {beta_p / 2.5, beta_p / 3}) {
      EquationInput input;
      input.vtsum = 0.3587 + 0.3914;
      input.sigma_glob = kSigmaGlob;
      input.sigma_mm = kSigmaMm;
      input.n = (1.518 + 1.427) / 2;
      input.h = (1.0418 + 1.0641) / 2;
      input.beta_p = up;
      input.beta_n = nfet_beta / 2;
      input.samples = kSamples;
      direct.push_back(equation_1(input).without_c);
    }
    double worst = *std::max_element(direct.begin(), direct.end());

    auto discovery = arcs::discover(model);
    for (bool reversed : {false, true}) {
      SCOPED_TRACE(std::string(beta_p > pfet_beta ? "strong" : "weak") + (reversed ? " reversed" : " in order"));
      if (reversed) {
        for (auto& arc : discovery.arcs) std::reverse(arc.states.begin(), arc.states.end());
      }
      auto estimates = arc_estimates(model, discovery, table, kSigmaGlob, kSigmaMm, kSamples);
      const ArcEstimate& arc = arc_from(estimates, "A1", "");
      EXPECT_EQ(arc.pairs, 3);
      EXPECT_NEAR(arc.terms.without_c, worst, 1e-9);
      EXPECT_NEAR(arc.up.beta, beta_p > pfet_beta ? beta_p / 2.5 : beta_p / 3, 1e-9 * beta_p);
    }
  }
}

// A buffer's arc passes two stages: its inner inverter's output toggles with
// the input too, so both stages' pairs enter, and an inner stage whose own
// equation is higher decides
TEST(ArcEstimates, InnerStagesOfABufferEnter) {
  auto cell = netlist::read_cell(std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/vmin/two_outputs.spice", "sg13g2_two_1");
  switchlevel::Model model(cell);
  auto discovery = arcs::discover(model);
  TermTable table{{kNfetKey, terms_of(0.3914, 1.427, 1.0641, 3.172e-12)},
                  {kPfetKey, terms_of(0.3587, 1.518, 1.0418, 1.904e-12)}};
  auto estimates = arc_estimates(model, discovery, table, kSigmaGlob, kSigmaMm, kSamples);
  const ArcEstimate& to_x = arc_from(estimates, "A", "");
  ASSERT_EQ(to_x.output, "X");
  EXPECT_EQ(to_x.pairs, 2);

  // Both stages alike: the same value whichever decides
  const ArcEstimate& to_y = estimates[0].output == "Y" ? estimates[0] : estimates[1];
  EXPECT_NEAR(to_x.terms.without_c, to_y.terms.without_c, 1e-12);
}
