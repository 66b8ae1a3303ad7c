#pragma once

#include <string>
#include <vector>

namespace probearc::checks {

// TIMED PATHS
struct PathResult {
  std::string name;      // rise, fall, long_rise, long_fall
  double sta_ns = 0;
  double spice_ns = 0;
  double error = 0;      // (OpenSTA - ngspice) / ngspice
  bool pass = false;     // |error| within the bound
};

// Paths that both logs must hold, each exactly once.
const std::vector<std::string>& timed_path_names();

// Reads the `probearc path NAME = VALUE` lines of the OpenSTA log (ns) and the
// ngspice log (s) and compares them. Throws probearc::Error, naming the source
// and line, when a log holds an error or warning, or a path line is missing,
// repeated, unknown or not a positive number.
std::vector<PathResult> compare_paths(const std::string& sta_log_text, const std::string& spice_log_text,
                                      double bound, const std::string& sta_source = "OpenSTA log",
                                      const std::string& spice_source = "ngspice log");

// The `probearc command = ...` lines of a log, in order; throws when there is none.
std::vector<std::string> logged_commands(const std::string& log_text, const std::string& source);

std::string paths_report(const std::vector<PathResult>& results, double bound,
                         const std::vector<std::string>& commands, const std::string& sta_log,
                         const std::string& spice_log);

// Writes the Markdown report and returns 1 when a path misses the bound. A log
// that cannot be read or judged throws, after a report saying so is written.
int timed_paths(const std::string& sta_log, const std::string& spice_log, const std::string& report, double bound);

}  // namespace probearc::checks
