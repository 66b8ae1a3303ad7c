#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"
#include "liberty/liberty.hpp"
#include "spice/spice.hpp"

namespace probearc::checks {

// One output edge, started from the DC operating point of its input vector.
struct ReplayEdge {
  std::map<std::string, bool> side;       // every input but the related pin
  double slew = 0;                        // s, Liberty transition of the related pin
  double load = 0;                        // F
  bool input_rises = true;
  bool output_rises = false;
  double expected_delay = 0;              // s, read from the table under test
  double expected_transition = 0;         // s
};

struct ReplayMeasurement {
  double delay = 0;                       // s, input 50% to output 50%
  double transition = 0;                  // s, threshold span over the derate
};

struct ReplaySetup {
  std::string netlist;
  std::string decks_dir = "decks";
  std::string out_dir = "build";
  int workers = 1;
  int edges_per_deck = 16;
};

// Time window after the input ramp and time step limit of one edge.
struct EdgePlan {
  double window = 0;                      // s
  double max_step = 0;                    // s
};
EdgePlan plan_edge(double expected_delay, double expected_transition);   // throws on a value that is not a number

class ReplayBench {
 public:
  ReplayBench(const characterise::Corner& corner, const ReplaySetup& setup);

  // One transient per edge. A failed edge stays empty, and errors gets one
  // entry per edge: empty when measured, else the reason with deck and log.
  std::vector<std::optional<ReplayMeasurement>> run(const std::string& cell, const std::vector<std::string>& ports,
                                                    const std::string& related, const std::string& output,
                                                    const std::vector<ReplayEdge>& edges,
                                                    std::vector<std::string>* errors);

  const characterise::Corner& corner() const { return corner_; }
  const liberty::Header& header() const { return header_; }
  const characterise::Thresholds& thresholds() const { return thresholds_; }
  const std::string& netlist() const { return setup_.netlist; }
  long transients() const { return transients_; }

 private:
  characterise::Corner corner_;
  ReplaySetup setup_;
  liberty::Header header_;
  characterise::Thresholds thresholds_;
  spice::Runner runner_;
  std::string deck_template_, point_template_;
  long transients_ = 0;
  int deck_serial_ = 0;
};

}  // namespace probearc::checks
