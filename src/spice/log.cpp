#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/detail.hpp"
#include "spice/spice.hpp"

namespace probearc::spice {

namespace {

// LINE CLASSES
enum class Kind { other, marker, drain, result, garbled };

struct Line {
  Kind kind = Kind::other;
  bool begin = false;
  std::string tag, name;
  bool has_number = false;
  double value = 0.0;
  bool error = false;
  bool fatal = false;
  bool done = false;
  std::string text;
};

std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

bool starts_with(const std::string& text, const std::string& prefix) {
  return text.compare(0, prefix.size(), prefix) == 0;
}

bool contains(const std::string& text, const std::string& needle) {
  return text.find(needle) != std::string::npos;
}

bool parse_number(const std::string& text, double& value) {
  if (text.empty()) return false;
  char* end = nullptr;
  value = std::strtod(text.c_str(), &end);
  return end == text.c_str() + text.size() && std::isfinite(value);
}

// Matches the ngspice messages of a failed command, a failed measure or a
// parameter that does not exist.
bool is_error_text(const std::string& text) {
  if (starts_with(text, "Error") || starts_with(text, "ERROR")) return true;
  std::string folded = lower(text);
  static const char* const needles[] = {
      "failed!",          "not found",        "skipped",         "no such vector",
      "no such variable", "out of interval",  "singular matrix", "timestep too small",
      "fatal",            "simulation interrupted", "aborted",
  };
  for (const char* needle : needles) {
    if (contains(folded, needle)) return true;
  }
  size_t warning = folded.find("warning");
  return warning != std::string::npos && folded.find("measure", warning) != std::string::npos;
}

Line classify(const std::string& raw) {
  Line line;
  line.text = trim(raw);
  const std::string& text = line.text;

  if (starts_with(text, "probearc ")) {
    auto words = split_words(text);
    if (words.size() == 3 && (words[1] == "begin" || words[1] == "end")) {
      line.kind = Kind::marker;
      line.begin = words[1] == "begin";
      line.tag = words[2];
    } else if (words.size() == 3 && words[1] == "drain") {
      line.kind = Kind::drain;
      line.tag = words[2];
    } else if (words.size() >= 4 && words[3] == "=") {
      line.kind = Kind::result;
      line.tag = words[1];
      line.name = words[2];
      line.has_number = words.size() == 5 && parse_number(words[4], line.value);
    } else {
      line.kind = Kind::garbled;
      if (words.size() > 1) line.tag = words[1];
    }
    return line;
  }

  line.error = is_error_text(text);
  std::string folded = lower(text);
  line.fatal = contains(folded, "fatal") || contains(folded, "simulation interrupted");
  auto words = split_words(text);
  line.done = words.size() == 2 && starts_with(words[0], "ngspice-") && words[1] == "done";
  return line;
}

std::string format_number(double value) {
  std::ostringstream out;
  out.precision(9);
  out << value;
  return out.str();
}

std::string at_line(size_t index, const std::string& text) {
  return "line " + std::to_string(index + 1) + ": " + text;
}

}  // namespace

namespace detail {

std::string check_values(const Point& point, const std::map<std::string, double>& values) {
  for (const auto& name : point.results) {
    if (!values.count(name)) return "result " + name + " is missing";
  }
  for (const auto& [name, requested] : point.expected) {
    auto echoed = values.find("echo_" + name);
    if (echoed == values.end()) return "echo of " + name + " is missing";
    // The absolute floor serves a request of exactly 0 only. Loads are a few
    // femtofarads, so a 1e-15 floor on every request would pass a wrong load.
    double limit = requested == 0.0 ? 1e-15 : point.tolerance * std::fabs(requested);
    if (!(std::fabs(echoed->second - requested) <= limit)) {
      return "echoed " + name + " = " + format_number(echoed->second) + " differs from the requested " +
             format_number(requested) + " by more than " + format_number(point.tolerance) + " relative";
    }
  }
  return "";
}

}  // namespace detail

LogResult parse_log(const std::string& log_text, const std::vector<Point>& points,
                    const std::string& deck_path, const std::string& log_path) {
  detail::check_points(points, deck_path);

  // CLASSIFY
  std::vector<Line> lines;
  {
    std::istringstream in(log_text);
    std::string raw;
    while (std::getline(in, raw)) lines.push_back(classify(raw));
  }

  // A transient ended by our own `stop when` prints "condition met: stop",
  // "pause requested" and "simulation interrupted". That interruption is the
  // planned end of the run; any other is a failure. ngspice 45 sometimes
  // prints "Too many iterations without convergence" in place of the pause
  // after a met stop condition, with the same waveform as a run without the
  // stop, so that sequence is the planned end too.
  for (size_t l = 0; l < lines.size(); ++l) {
    if (!contains(lower(lines[l].text), "simulation interrupted")) continue;
    std::vector<std::string> before;
    for (size_t k = l; k-- > 0 && before.size() < 2;)
      if (!lines[k].text.empty()) before.push_back(lower(lines[k].text));
    bool paused = before.size() == 2 && (contains(before[0], "doanalyses: pause requested") ||
                                         contains(before[0], "doanalyses: too many iterations without convergence"));
    if (paused && contains(before[1], "condition met: stop")) {
      lines[l].error = false;
      lines[l].fatal = false;
    }
  }

  // A stop condition met on a transient's last step ends that transient at
  // its stop time, and ngspice keeps the stop pending until the next
  // analysis asks for it, which would then stop at time zero. So each point
  // that may leave one ends with a short transient after `delete all`,
  // announced by `probearc drain TAG`, which takes the pending stop: it
  // prints "pause requested" and "simulation interrupted" right after its
  // initial solution, and nothing when no stop was pending. That
  // interruption is planned when no other line of ours or error comes
  // between the drain marker and it.
  for (size_t l = 0; l < lines.size(); ++l) {
    if (!lines[l].fatal || !contains(lower(lines[l].text), "simulation interrupted")) continue;
    size_t k = l;
    while (k-- > 0 && lines[k].text.empty()) {}
    if (k >= l || !contains(lower(lines[k].text), "doanalyses: pause requested")) continue;
    bool drained = false;
    for (size_t m = k; m-- > 0;) {
      if (lines[m].kind == Kind::drain) {
        drained = true;
        break;
      }
      if (lines[m].kind != Kind::other || lines[m].error) break;
    }
    if (drained) {
      lines[l].error = false;
      lines[l].fatal = false;
    }
  }

  std::map<std::string, size_t> index_of;
  for (size_t i = 0; i < points.size(); ++i) index_of[points[i].tag] = i;

  std::vector<std::vector<size_t>> begins(points.size()), ends(points.size()), results(points.size());
  bool done = false;
  std::string deck_reason;
  for (size_t l = 0; l < lines.size(); ++l) {
    const Line& line = lines[l];
    if (line.done) done = true;
    if (line.fatal && deck_reason.empty()) deck_reason = at_line(l, line.text);
    auto point = index_of.find(line.tag);
    if (point == index_of.end()) continue;
    if (line.kind == Kind::marker) (line.begin ? begins : ends)[point->second].push_back(l);
    if (line.kind == Kind::result || line.kind == Kind::garbled) results[point->second].push_back(l);
  }
  if (deck_reason.empty() && !done) deck_reason = "no 'ngspice-... done' line, so the session did not finish";

  // RANGES
  std::vector<bool> inside(lines.size(), false);
  std::vector<std::pair<size_t, size_t>> ranges(points.size(), {0, 0});
  std::vector<std::string> reasons(points.size());
  for (size_t i = 0; i < points.size(); ++i) {
    if (begins[i].size() != 1) {
      reasons[i] = begins[i].empty() ? "begin marker is missing"
                                     : "begin marker is printed " + std::to_string(begins[i].size()) + " times";
    } else if (ends[i].size() != 1) {
      reasons[i] = ends[i].empty() ? "end marker is missing"
                                   : "end marker is printed " + std::to_string(ends[i].size()) + " times";
    } else if (ends[i][0] < begins[i][0]) {
      reasons[i] = "end marker comes before the begin marker";
    } else {
      ranges[i] = {begins[i][0], ends[i][0]};
      for (size_t l = ranges[i].first; l <= ranges[i].second; ++l) inside[l] = true;
    }
  }

  // An error outside every point cannot be charged to one stimulus, so it
  // fails the whole session.
  if (deck_reason.empty()) {
    for (size_t l = 0; l < lines.size(); ++l) {
      if (!inside[l] && lines[l].error) {
        deck_reason = at_line(l, lines[l].text) + " (outside every point)";
        break;
      }
    }
  }

  // POINTS
  LogResult output;
  for (size_t i = 0; i < points.size(); ++i) {
    const Point& point = points[i];
    PointResult result;
    result.tag = point.tag;
    std::string reason = deck_reason.empty() ? reasons[i] : "session failed: " + deck_reason;

    if (reason.empty()) {
      auto [first, last] = ranges[i];
      for (size_t l = first + 1; l < last && reason.empty(); ++l) {
        const Line& line = lines[l];
        if (line.kind == Kind::marker) {
          reason = at_line(l, "marker of point " + line.tag + " inside this point");
        } else if (line.kind == Kind::drain) {
          if (line.tag != point.tag) reason = at_line(l, "drain marker of point " + line.tag + " inside this point");
        } else if (line.kind == Kind::garbled) {
          reason = at_line(l, "garbled probearc line '" + line.text + "'");
        } else if (line.kind == Kind::result) {
          if (line.tag != point.tag) {
            reason = at_line(l, "result of point " + line.tag + " inside this point");
          } else if (!line.has_number) {
            reason = at_line(l, "result " + line.name + " holds no number ('" + line.text + "')");
          } else if (result.values.count(line.name)) {
            reason = at_line(l, "result " + line.name + " is printed twice");
          } else {
            result.values[line.name] = line.value;
          }
        } else if (line.error) {
          reason = at_line(l, line.text);
        }
      }
      for (size_t l : results[i]) {
        if (reason.empty() && (l < first || l > last))
          reason = at_line(l, "result line outside the markers of its point");
      }
    }
    if (reason.empty()) reason = detail::check_values(point, result.values);

    if (reason.empty()) {
      result.ok = true;
    } else {
      result.values.clear();
      result.error = "point " + point.tag + " failed in deck " + deck_path + " (log " + log_path + "): " + reason;
    }
    output.points.push_back(std::move(result));
  }
  return output;
}

std::string error_lines(const std::string& text) {
  std::string found;
  for (const auto& raw : split_lines(text)) {
    std::string line = trim(raw);
    if (starts_with(line, "probearc ")) continue;
    if (is_error_text(line)) found += (found.empty() ? "" : "\n") + line;
  }
  return found;
}

}  // namespace probearc::spice
