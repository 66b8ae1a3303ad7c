#pragma once

#include <map>
#include <memory>
#include <string>
#include <vector>

#include "spice/spice.hpp"
#include "vmin/judge.hpp"

namespace probearc::vmin {

// OPERATING POINTS OF ONE CELL DECK
// Readings are kept by the requested VDD and the probe's role and vector, in
// memory and in a record under the cache key of every byte the session reads.
// The session starts at the first reading that neither holds.
class Judgements {
 public:
  Judgements(const spice::Runner& runner, spice::Deck deck, const CellPlan& plan, bool cache, int worker);

  double value(double vdd, std::size_t probe);
  Values at(double vdd);

  // Values that `commands` print as `probearc TAG NAME = V`, kept under `key`.
  // Throws when one is missing, repeated, garbled or not finite.
  std::map<std::string, double> named(const std::string& key, const std::string& commands, const std::string& tag,
                                      const std::vector<std::string>& names);

  void save();
  int queries() const { return queries_; }
  int run() const { return run_; }
  const std::string& key() const { return key_; }

 private:
  void load();
  spice::Session& session();

  const spice::Runner& runner_;
  spice::Deck deck_;
  const CellPlan& plan_;
  int worker_;
  std::string record_, key_;
  std::map<std::string, double> readings_;
  std::unique_ptr<spice::Session> session_;
  bool changed_ = false;
  bool several_outputs_ = false;
  int queries_ = 0, run_ = 0;
};

// Stops at the first check that fails
bool arc_passes(const CellPlan& plan, const ArcPlan& arc, double vdd, Judgements& judgements);

void write_atomic(const std::string& path, const std::string& text);

}  // namespace probearc::vmin
