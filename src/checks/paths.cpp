#include "checks/paths.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <sstream>

#include "common/error.hpp"

namespace probearc::checks {

namespace {

// LINES
std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

std::vector<std::string> split_words(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream in(text);
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

bool contains(const std::string& text, const std::string& needle) {
  return text.find(needle) != std::string::npos;
}

// OpenSTA writes "Error: ..." and "Warning 1142: ...". The match is case
// sensitive because the banner's "WARRANTY" would otherwise count.
bool is_sta_problem(const std::string& line) {
  return contains(line, "Error") || contains(line, "Warning");
}

bool is_spice_problem(const std::string& line) {
  static const char* const needles[] = {
      "error",     "warning",          "failed",             "out of interval", "no such vector",
      "not found", "no such variable", "timestep too small", "singular matrix", "aborted",
      "fatal",     "interrupted",
  };
  const std::string folded = lower(line);
  for (const char* needle : needles) {
    if (contains(folded, needle)) return true;
  }
  return false;
}

bool is_command_line(const std::vector<std::string>& words) {
  return words.size() >= 2 && words[0] == "probearc" && words[1] == "command";
}

// Reads the path lines of one log into values in the log's own unit.
std::map<std::string, double> read_paths(const std::string& text, const std::string& source,
                                         bool (*is_problem)(const std::string&), const std::string& tool) {
  const auto& names = timed_path_names();
  std::map<std::string, double> values;
  std::map<std::string, int> first_line;
  const auto lines = split_lines(text);

  for (size_t index = 0; index < lines.size(); ++index) {
    const int number = static_cast<int>(index + 1);
    const std::string& line = lines[index];
    const auto words = split_words(line);
    if (is_command_line(words)) continue;
    if (is_problem(line)) throw Error(source, number, tool + " reported: " + line);
    if (words.empty() || words[0] != "probearc") continue;

    if (words.size() != 5 || words[1] != "path" || words[3] != "=")
      throw Error(source, number, "garbled result line: " + line);
    const std::string& name = words[2];
    if (std::find(names.begin(), names.end(), name) == names.end())
      throw Error(source, number, "unknown path '" + name + "'");
    if (first_line.count(name))
      throw Error(source, number, "path " + name + " repeated (first on line " + std::to_string(first_line[name]) + ")");

    const std::string& field = words[4];
    char* end = nullptr;
    const double value = std::strtod(field.c_str(), &end);
    if (end != field.c_str() + field.size() || !std::isfinite(value))
      throw Error(source, number, "path " + name + " has no number: '" + field + "'");
    if (value <= 0) throw Error(source, number, "path " + name + " delay is not positive: " + field);
    values[name] = value;
    first_line[name] = number;
  }

  for (const auto& name : names) {
    if (!values.count(name)) throw Error(source + ": no result for path " + name);
  }
  return values;
}

std::string read_text(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error("cannot read " + path);
  std::ostringstream text;
  text << in.rdbuf();
  if (in.bad()) throw Error("read of " + path + " failed");
  return text.str();
}

void write_text(const std::string& path, const std::string& text) {
  const std::filesystem::path target(path);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
  std::ofstream out(path);
  if (!out) throw Error("cannot write " + path);
  out << text;
  if (!out) throw Error("write to " + path + " failed");
}

std::string fixed(double value, int digits) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(digits) << value;
  return text.str();
}

std::string percent(double fraction) {
  std::ostringstream text;
  text << std::showpos << std::fixed << std::setprecision(2) << 100 * fraction << "%";
  return text.str();
}

std::string bound_text(double bound) {
  std::ostringstream text;
  text << 100 * bound << "%";
  return text.str();
}

void check_bound(double bound) {
  if (!std::isfinite(bound) || bound <= 0) throw Error("timed path bound must be a positive fraction, not " + std::to_string(bound));
}

}  // namespace

const std::vector<std::string>& timed_path_names() {
  static const std::vector<std::string> names = {"rise", "fall", "long_rise", "long_fall"};
  return names;
}

std::vector<PathResult> compare_paths(const std::string& sta_log_text, const std::string& spice_log_text,
                                      double bound, const std::string& sta_source,
                                      const std::string& spice_source) {
  check_bound(bound);
  const auto sta = read_paths(sta_log_text, sta_source, is_sta_problem, "OpenSTA");
  const auto spice = read_paths(spice_log_text, spice_source, is_spice_problem, "ngspice");

  std::vector<PathResult> results;
  for (const auto& name : timed_path_names()) {
    PathResult result;
    result.name = name;
    result.sta_ns = sta.at(name);
    result.spice_ns = spice.at(name) * 1e9;
    result.error = (result.sta_ns - result.spice_ns) / result.spice_ns;
    result.pass = std::fabs(result.error) <= bound;
    results.push_back(result);
  }
  return results;
}

std::vector<std::string> logged_commands(const std::string& log_text, const std::string& source) {
  std::vector<std::string> commands;
  for (const auto& line : split_lines(log_text)) {
    if (!is_command_line(split_words(line))) continue;
    const size_t equals = line.find('=');
    std::string command = equals == std::string::npos ? "" : line.substr(equals + 1);
    command.erase(0, command.find_first_not_of(" \t"));
    if (command.empty()) throw Error(source + ": empty command line: " + line);
    commands.push_back(command);
  }
  if (commands.empty()) throw Error(source + ": no 'probearc command = ...' line, so the run cannot be named");
  return commands;
}

std::string paths_report(const std::vector<PathResult>& results, double bound,
                         const std::vector<std::string>& commands, const std::string& sta_log,
                         const std::string& spice_log) {
  std::ostringstream out;
  const auto misses = std::count_if(results.begin(), results.end(), [](const PathResult& r) { return !r.pass; });

  out << "# Timed paths\n\n"
      << "OpenSTA times the chain of sta/chain.v with the library under test, and ngspice simulates the same "
      << "chain at transistor level (sta/chain.sp). Each path delay must lie within " << bound_text(bound)
      << " of the ngspice value.\n\n"
      << "| path | OpenSTA (ns) | ngspice (ns) | error | result |\n"
      << "|---|---|---|---|---|\n";
  for (const auto& result : results) {
    out << "| " << result.name << " | " << fixed(result.sta_ns, 4) << " | " << fixed(result.spice_ns, 4) << " | "
        << percent(result.error) << " | " << (result.pass ? "pass" : "miss") << " |\n";
  }
  out << "\n";
  if (misses == 0)
    out << "All " << results.size() << " paths pass.\n\n";
  else
    out << misses << " of " << results.size() << " paths miss the bound, so the check fails.\n\n";

  out << "## Runs\n\n"
      << "The numbers were read from " << sta_log << " and " << spice_log << " by `probearc paths`, "
      << "and the logs were made by:\n\n";
  for (const auto& command : commands) out << "- `" << command << "`\n";
  return out.str();
}

int timed_paths(const std::string& sta_log, const std::string& spice_log, const std::string& report, double bound) {
  try {
    const std::string sta_text = read_text(sta_log);
    const std::string spice_text = read_text(spice_log);
    const auto results = compare_paths(sta_text, spice_text, bound, sta_log, spice_log);
    auto commands = logged_commands(sta_text, sta_log);
    const auto spice_commands = logged_commands(spice_text, spice_log);
    commands.insert(commands.end(), spice_commands.begin(), spice_commands.end());

    write_text(report, paths_report(results, bound, commands, sta_log, spice_log));
    int status = 0;
    for (const auto& result : results) {
      std::cout << "timed path " << result.name << ": OpenSTA " << fixed(result.sta_ns, 4) << " ns, ngspice "
                << fixed(result.spice_ns, 4) << " ns, " << percent(result.error) << ", "
                << (result.pass ? "pass" : "miss") << "\n";
      if (!result.pass) status = 1;
    }
    return status;
  } catch (const Error& error) {
    write_text(report, "# Timed paths\n\nThe check could not run, so it fails:\n\n    " + std::string(error.what()) +
                           "\n\nLogs: " + sta_log + " and " + spice_log + ".\n");
    throw;
  }
}

}  // namespace probearc::checks
