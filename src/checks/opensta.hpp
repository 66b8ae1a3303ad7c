#pragma once

#include <string>
#include <utility>
#include <vector>

namespace probearc::checks {

// Runs OpenSTA on one script with the environment variables given, its output
// going to log, and returns that output. command_text, when given, gets the
// command line without its redirection. Throws naming the log on a failed
// start, a signal, a time-out, a binary that cannot be run or a nonzero exit.
std::string run_opensta(const std::string& sta, const std::string& tcl,
                        const std::vector<std::pair<std::string, std::string>>& variables, int timeout,
                        const std::string& log, std::string* command_text = nullptr);

}  // namespace probearc::checks
