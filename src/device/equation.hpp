#pragma once

#include <map>
#include <optional>
#include <string>
#include <tuple>
#include <vector>

#include "arcs/discovery.hpp"
#include "device/extraction.hpp"
#include "netlist/netlist.hpp"
#include "switchlevel/model.hpp"

namespace probearc::device {

// EQUATION (1)
struct EquationInput {
  double vtsum = 0;                           // V, nFET plus |pFET|
  double sigma_glob = 0, sigma_mm = 0;        // V, 3 sigma, root-sum-square of n and p
  double h = 1;
  double n = 1;
  double beta_p = 0, beta_n = 0;              // A
  int samples = 200;                          // N
};

struct EquationTerms {
  double threshold = 0;                       // (Vtsum + sigma_glob) / sqrt(2)
  double mismatch = 0;                        // 2 sigma_mm / (3 H) sqrt(pi ln(N/2) / 2)
  double b = 0;                               // n/4 phi_t ln(beta_p / beta_n)
  std::optional<double> c;                    // 20 n phi_t ln(1 - 2/n), empty when refused
  std::string c_note;                         // why C was refused
  double without_c = 0;                       // the three terms with C left out
  std::optional<double> vmin;                 // the whole equation, only with C
};

// C is refused for n at or below 2, where its logarithm is of zero or a
// negative number. Any other term that is not finite throws.
EquationTerms equation_1(const EquationInput& input);

// CONDUCTING NETWORKS
struct Conductor {
  std::string from, to;
  double conductance = 0;
};

// Conductance between two nets of a network of conductors, solved on its
// node equations. Throws when the two nets are not connected.
double network_conductance(const std::vector<Conductor>& conductors, const std::string& from, const std::string& to);

// Extracted terms by device polarity and geometry
struct DeviceKey {
  netlist::Polarity polarity = netlist::Polarity::N;
  long w_nm = 0, l_nm = 0;
  int ng = 1;
  bool operator<(const DeviceKey& other) const {
    return std::tie(polarity, w_nm, l_nm, ng) < std::tie(other.polarity, other.w_nm, other.l_nm, other.ng);
  }
};
DeviceKey key_of(netlist::Polarity polarity, double w, double l, int ng);   // w and l rounded to 1 nm
DeviceKey key_of(const netlist::Device& device);
using TermTable = std::map<DeviceKey, Terms>;

// The devices that hold an output at one level in one input vector. The
// network's beta treats every device as a conductance of its own beta, and its
// threshold, n and H are those of its device with the highest Vt,sat.
struct Network {
  std::vector<std::string> devices;           // sorted
  double beta = 0;
  double vt_sat = 0, n = 0, h = 0;
  std::string deciding;
  std::string vector;                         // input levels that select it
};

// Equation (1) of a pull-up and a pull-down network: Vtsum and the beta ratio
// from the two, n and H their means
EquationTerms pair_equation(const Network& up, const Network& down, double sigma_glob, double sigma_mm, int samples);
Network single_device(const Terms& terms);    // one device as its own network

// EVERY ARC
struct ArcEstimate {
  std::string related_pin, output, timing_type, when;
  std::string stage;                          // net that the chosen pair drives
  Network up, down;                           // the pair that gives the highest value
  EquationTerms terms;
  int pairs = 0;                              // pull-up and pull-down pairs judged
};

// For the output and every net that toggles with the related pin in one of
// the arc's side states, every pull-up network that holds the net high in a
// sensitising vector against every pull-down network that holds it low; the
// arc takes the pair whose equation (1) without C is highest.
std::vector<ArcEstimate> arc_estimates(const switchlevel::Model& model, const arcs::Discovery& discovery,
                                       const TermTable& terms, double sigma_glob, double sigma_mm, int samples);

// Highest `without_c` of candidates, in any order. Throws on an empty list or a
// value that is not finite.
std::size_t highest(const std::vector<double>& values, const std::string& label);

}  // namespace probearc::device
