#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "characterise/characterise.hpp"
#include "liberty/liberty.hpp"
#include "spice/spice.hpp"
#include "spice/waveform.hpp"

namespace probearc::checks {

// One output edge, started from the DC operating point of its input vector.
// An enable edge starts with its output held at the other rail by .ic. For a
// disable edge, output_rises means that the driver was pulling low (0 to Z).
struct ReplayEdge {
  std::map<std::string, bool> side;       // every input but the related pin
  double slew = 0;                        // s, Liberty transition of the related pin
  double load = 0;                        // F
  bool input_rises = true;
  bool output_rises = false;
  double expected_delay = 0;              // s, read from the table under test
  double expected_transition = 0;         // s
  std::string timing_type = "combinational";   // or three_state_enable, three_state_disable
};

struct ReplayMeasurement {
  double delay = 0;                       // s, input 50% to output 50%, or to the last 10% current share
  double transition = 0;                  // s, threshold span over the derate
  double start_level = 0;                 // V, output at the operating point (combinational and enable)
  double enabled_current = 0;             // A into the held pin before a disable edge
  double final_share = 0;                 // of the enabled current at the end of a disable edge
};

struct ReplaySetup {
  std::string netlist;
  std::string decks_dir = "decks";
  spice::DriverWaveform waveform = spice::straight_ramp();   // the input edge of the library under test
  std::string out_dir = "build";
  int workers = 1;
  int edges_per_deck = 16;
};

// The library's normalized_driver_waveform, or a straight ramp where it has
// none, as Liberty reads a library without one.
spice::DriverWaveform driver_waveform_of(const liberty::Header& header);

// Time window after the input ramp and time step limit of one edge.
struct EdgePlan {
  double window = 0;                      // s
  double max_step = 0;                    // s
};
EdgePlan plan_edge(double expected_delay, double expected_transition);   // throws on a value that is not a number

// JUDGEMENT OF ONE POINT
// Each reads the values of a point that passed the log check and gives
// either a measurement or the reason for none.
struct PointVerdict {
  std::optional<ReplayMeasurement> measurement;
  std::string reason;
  bool retry = false;                     // a longer window can help
};
PointVerdict judge_edge_point(const std::map<std::string, double>& values, const ReplayEdge& edge, double vdd,
                              double derate);
PointVerdict judge_disable_point(const std::map<std::string, double>& values, const ReplayEdge& edge, double derate);

class ReplayBench {
 public:
  ReplayBench(const Corner& corner, const ReplaySetup& setup);

  // One transient per edge, for combinational and three_state_enable edges.
  // A failed edge stays empty, and errors gets one entry per edge: empty
  // when measured, else the reason with deck and log.
  std::vector<std::optional<ReplayMeasurement>> run(const std::string& cell, const std::vector<std::string>& ports,
                                                    const std::string& related, const std::string& output,
                                                    const std::vector<ReplayEdge>& edges,
                                                    std::vector<std::string>* errors);

  // What the log check expects of one edge's point in a deck of this bench
  spice::Point log_point(const std::string& tag, const ReplayEdge& edge) const;

  const Corner& corner() const { return corner_; }
  const ReplaySetup& setup() const { return setup_; }
  const liberty::Header& header() const { return header_; }
  const characterise::Thresholds& thresholds() const { return thresholds_; }
  const std::string& netlist() const { return setup_.netlist; }
  long transients() const { return transients_; }

 private:
  Corner corner_;
  ReplaySetup setup_;
  liberty::Header header_;
  characterise::Thresholds thresholds_;
  spice::Runner runner_;
  std::string deck_template_, point_template_;
  long transients_ = 0;
  int deck_serial_ = 0;
};

// The output pin is held at VDD/2 by an ideal source through a 0 V ammeter,
// and the related pin follows the driver waveform. The enabled current is averaged over a
// stretch before the edge, and the crossings are the last falls of the pin
// current, normalised by that average, through 10% (delay) and through the
// slew thresholds (transition).
class DisableBench {
 public:
  DisableBench(const Corner& corner, const ReplaySetup& setup);

  // three_state_disable edges only, one transient each; errors as ReplayBench::run.
  std::vector<std::optional<ReplayMeasurement>> run(const std::string& cell, const std::vector<std::string>& ports,
                                                    const std::string& related, const std::string& output,
                                                    const std::vector<ReplayEdge>& edges,
                                                    std::vector<std::string>* errors);

  spice::Point log_point(const std::string& tag, const ReplayEdge& edge) const;

  const liberty::Header& header() const { return header_; }
  const characterise::Thresholds& thresholds() const { return thresholds_; }
  long transients() const { return transients_; }

 private:
  Corner corner_;
  ReplaySetup setup_;
  liberty::Header header_;
  characterise::Thresholds thresholds_;
  spice::Runner runner_;
  std::string deck_template_, point_template_;
  long transients_ = 0;
  int deck_serial_ = 0;
};

}  // namespace probearc::checks
