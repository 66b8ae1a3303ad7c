#include "device/equation.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include <Eigen/Dense>

#include "common/error.hpp"
#include "common/text.hpp"

namespace probearc::device {

namespace {

double require_finite(double value, const std::string& name) {
  if (!std::isfinite(value)) throw Error("equation (1): " + name + " is not finite (" + six_digits(value) + ")");
  return value;
}

}  // namespace

// EQUATION (1)
EquationTerms equation_1(const EquationInput& input) {
  require_finite(input.vtsum, "Vtsum");
  require_finite(input.sigma_glob, "sigma_glob");
  require_finite(input.sigma_mm, "sigma_mm");
  require_finite(input.h, "H");
  require_finite(input.n, "n");
  if (input.samples < 3) throw Error("equation (1): N must be at least 3 so that ln(N/2) is positive, got " + std::to_string(input.samples));
  if (!(input.beta_p > 0) || !(input.beta_n > 0))
    throw Error("equation (1): beta_p " + six_digits(input.beta_p) + " and beta_n " + six_digits(input.beta_n) + " must be positive");
  if (!(input.h > 0)) throw Error("equation (1): H " + six_digits(input.h) + " is not positive");

  EquationTerms terms;
  terms.threshold = require_finite((input.vtsum + input.sigma_glob) / std::sqrt(2.0), "the threshold term");
  terms.mismatch = require_finite(
      2.0 * input.sigma_mm / (3.0 * input.h) * std::sqrt(M_PI * std::log(input.samples / 2.0) / 2.0), "the mismatch term");
  terms.b = require_finite(input.n / 4.0 * kThermalVoltage * std::log(input.beta_p / input.beta_n), "B");
  terms.without_c = require_finite(terms.threshold + terms.mismatch + std::fabs(terms.b) / input.h, "the sum without C");

  // n = 2 passes a guard written as n < 2 and gives log(0)
  if (!(input.n > 2.0)) {
    terms.c_note = "not evaluable as printed: n = " + six_digits(input.n) + " is at or below 2, so ln(1 - 2/n) has no real value";
    return terms;
  }
  double c = 20.0 * input.n * kThermalVoltage * std::log(1.0 - 2.0 / input.n);
  if (!std::isfinite(c)) {
    terms.c_note = "not evaluable as printed: C is " + six_digits(c) + " at n = " + six_digits(input.n);
    return terms;
  }
  terms.c = c;
  terms.vmin = require_finite(terms.threshold + terms.mismatch + (c + std::fabs(terms.b)) / input.h, "Vmin");
  return terms;
}

// CONDUCTING NETWORKS
double network_conductance(const std::vector<Conductor>& conductors, const std::string& from, const std::string& to) {
  if (from == to) throw Error("network conductance: both ends are " + from);
  std::map<std::string, int> index;
  for (const auto& conductor : conductors) {
    if (!(conductor.conductance > 0) || !std::isfinite(conductor.conductance))
      throw Error("network conductance: conductor " + conductor.from + " to " + conductor.to + " is not a positive finite value");
    for (const auto* net : {&conductor.from, &conductor.to}) index.emplace(*net, 0);
  }
  if (!index.count(from) || !index.count(to)) throw Error("network conductance: " + from + " and " + to + " are not both in the network");

  // Unknown voltages are every net but the two ends, with `from` at 1 V and `to` at 0 V
  int unknowns = 0;
  for (auto& [net, position] : index) position = (net == from || net == to) ? -1 : unknowns++;
  Eigen::MatrixXd matrix = Eigen::MatrixXd::Zero(unknowns, unknowns);
  Eigen::VectorXd drive = Eigen::VectorXd::Zero(unknowns);
  for (const auto& conductor : conductors) {
    int a = index[conductor.from], b = index[conductor.to];
    double g = conductor.conductance;
    double va = conductor.from == from ? 1.0 : 0.0, vb = conductor.to == from ? 1.0 : 0.0;
    if (a >= 0) {
      matrix(a, a) += g;
      if (b >= 0) matrix(a, b) -= g; else drive(a) += g * vb;
    }
    if (b >= 0) {
      matrix(b, b) += g;
      if (a >= 0) matrix(b, a) -= g; else drive(b) += g * va;
    }
  }

  // A net with no path to either end leaves the matrix singular, so it is solved in the least-squares sense
  Eigen::VectorXd voltage = unknowns ? Eigen::VectorXd(matrix.completeOrthogonalDecomposition().solve(drive)) : Eigen::VectorXd();
  auto level = [&](const std::string& net) {
    int position = index[net];
    return position < 0 ? (net == from ? 1.0 : 0.0) : voltage(position);
  };
  double current = 0;
  for (const auto& conductor : conductors) {
    if (conductor.from == from) current += conductor.conductance * (1.0 - level(conductor.to));
    else if (conductor.to == from) current += conductor.conductance * (1.0 - level(conductor.from));
  }
  if (!(current > 1e-12 * conductors.front().conductance) || !std::isfinite(current))
    throw Error("network conductance: no conducting path from " + from + " to " + to);
  return current;
}

DeviceKey key_of(netlist::Polarity polarity, double w, double l, int ng) {
  return {polarity, std::lround(w * 1e9), std::lround(l * 1e9), ng};
}

DeviceKey key_of(const netlist::Device& device) { return key_of(device.polarity, device.w, device.l, device.ng); }

std::size_t highest(const std::vector<double>& values, const std::string& label) {
  if (values.empty()) throw Error(label + ": nothing to pick from");
  std::size_t best = 0;
  for (std::size_t k = 0; k < values.size(); ++k) {
    if (!std::isfinite(values[k])) throw Error(label + ": value " + std::to_string(k) + " is not finite");
    if (values[k] > values[best]) best = k;
  }
  return best;
}

EquationTerms pair_equation(const Network& up, const Network& down, double sigma_glob, double sigma_mm, int samples) {
  EquationInput input;
  input.vtsum = up.vt_sat + down.vt_sat;
  input.sigma_glob = sigma_glob;
  input.sigma_mm = sigma_mm;
  input.n = (up.n + down.n) / 2;
  input.h = (up.h + down.h) / 2;
  input.beta_p = up.beta;
  input.beta_n = down.beta;
  input.samples = samples;
  return equation_1(input);
}

Network single_device(const Terms& terms) {
  Network network;
  network.beta = terms.beta;
  network.vt_sat = terms.vt_sat;
  network.n = terms.n;
  network.h = terms.h;
  return network;
}

// EVERY ARC
namespace {

std::string vector_text(const switchlevel::Model& model, std::uint32_t vector) {
  std::string text;
  for (std::size_t bit = 0; bit < model.inputs().size(); ++bit) {
    if (!text.empty()) text += ' ';
    text += model.inputs()[bit] + "=" + ((vector >> bit) & 1U ? "1" : "0");
  }
  return text;
}

Network network_of(const switchlevel::Model& model, const std::vector<switchlevel::Path>& paths, const std::string& node,
                   const std::string& rail, const TermTable& table, std::uint32_t vector) {
  std::set<std::string> names;
  for (const auto& path : paths) names.insert(path.begin(), path.end());
  if (names.empty()) throw Error(model.cell_name() + ": no conducting path from " + node + " to " + rail);

  Network network;
  network.devices.assign(names.begin(), names.end());
  network.vector = vector_text(model, vector);
  std::vector<Conductor> conductors;
  for (const auto& name : network.devices) {
    const auto& device = model.device(name);
    auto found = table.find(key_of(device));
    if (found == table.end())
      throw Error(model.cell_name() + ": no extracted terms for " + name + " (" + device.model + " w=" + six_digits(device.w) +
                  " l=" + six_digits(device.l) + " ng=" + std::to_string(device.ng) + ")");
    const Terms& terms = found->second;
    conductors.push_back({device.drain, device.source, terms.beta * device.m});
    if (network.deciding.empty() || terms.vt_sat > network.vt_sat) {
      network.deciding = name;
      network.vt_sat = terms.vt_sat;
      network.n = terms.n;
      network.h = terms.h;
    }
  }
  network.beta = network_conductance(conductors, node, rail);
  return network;
}

}  // namespace

std::vector<ArcEstimate> arc_estimates(const switchlevel::Model& model, const arcs::Discovery& discovery,
                                       const TermTable& table, double sigma_glob, double sigma_mm, int samples) {
  const auto& inputs = model.inputs();
  auto bit_of = [&](const std::string& pin) {
    auto found = std::find(inputs.begin(), inputs.end(), pin);
    if (found == inputs.end()) throw Error(model.cell_name() + ": " + pin + " is not an input of the switch-level model");
    return static_cast<std::uint32_t>(found - inputs.begin());
  };

  // Stage outputs: nets of the cell that drive a gate. The rails, the inputs
  // and the inner nodes of a stack are none.
  std::set<std::string> gates, driven;
  for (const auto& device : model.devices()) gates.insert(device.gate);
  for (const auto& component : model.components()) {
    for (const auto& net : component.nets) {
      if (gates.count(net)) driven.insert(net);
    }
  }

  std::vector<ArcEstimate> estimates;
  for (const auto& arc : discovery.arcs) {
    // Pull-up and pull-down networks of every stage on the sensitised path:
    // the output, and each net that toggles with the related pin in a state
    std::map<std::string, std::vector<Network>> ups, downs;
    std::map<std::string, std::set<std::vector<std::string>>> seen_up, seen_down;
    for (const auto& state : arc.states) {
      std::uint32_t side = 0;
      for (const auto& [pin, value] : state.values) {
        if (value) side |= 1U << bit_of(pin);
      }
      std::uint32_t vectors[2] = {side, side | (1U << bit_of(arc.related_pin))};
      auto low = model.evaluate(vectors[0]);
      auto high = model.evaluate(vectors[1]);
      std::set<std::string> stages = driven;
      stages.insert(arc.output);
      for (const auto& net : stages) {
        auto before = low.at(net), after = high.at(net);
        bool toggles = (before == switchlevel::Level::Zero && after == switchlevel::Level::One) ||
                       (before == switchlevel::Level::One && after == switchlevel::Level::Zero);
        if (net != arc.output && !toggles) continue;
        for (int k = 0; k < 2; ++k) {
          auto level = k == 0 ? before : after;
          if (level == switchlevel::Level::One) {
            Network up = network_of(model, model.paths_to_supply(net, vectors[k]), net, model.supply(), table, vectors[k]);
            if (seen_up[net].insert(up.devices).second) ups[net].push_back(up);
          } else if (level == switchlevel::Level::Zero) {
            Network down = network_of(model, model.paths_to_ground(net, vectors[k]), net, model.ground(), table, vectors[k]);
            if (seen_down[net].insert(down.devices).second) downs[net].push_back(down);
          }
        }
      }
    }
    std::string label = model.cell_name() + " " + arc.related_pin + " to " + arc.output +
                        (arc.when.empty() ? "" : " when " + arc.when) + " (" + arc.timing_type + ")";
    if (ups[arc.output].empty() || downs[arc.output].empty()) throw Error(label + ": the output is never held both high and low");

    std::vector<ArcEstimate> candidates;
    std::vector<double> values;
    for (const auto& [net, net_ups] : ups) {
      for (const auto& up : net_ups) {
        for (const auto& down : downs[net]) {
          ArcEstimate estimate{arc.related_pin, arc.output, arc.timing_type, arc.when, net, up, down,
                               pair_equation(up, down, sigma_glob, sigma_mm, samples), 0};
          values.push_back(estimate.terms.without_c);
          candidates.push_back(std::move(estimate));
        }
      }
    }
    ArcEstimate chosen = candidates[highest(values, label)];
    chosen.pairs = static_cast<int>(candidates.size());
    estimates.push_back(std::move(chosen));
  }
  return estimates;
}

}  // namespace probearc::device
