#pragma once

#include <cmath>
#include <cstdlib>
#include <iomanip>
#include <optional>
#include <sstream>
#include <string>
#include <vector>

namespace probearc {

// Lines of a tool's output, with any carriage return dropped
inline std::vector<std::string> split_lines(const std::string& text) {
  std::vector<std::string> lines;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    lines.push_back(line);
  }
  return lines;
}

// A whole word as a finite number, or nothing
inline std::optional<double> to_number(const std::string& word) {
  if (word.empty()) return std::nullopt;
  char* end = nullptr;
  const double value = std::strtod(word.c_str(), &end);
  if (end != word.c_str() + word.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

inline std::vector<std::string> split_words(const std::string& text) {
  std::vector<std::string> words;
  std::istringstream in(text);
  std::string word;
  while (in >> word) words.push_back(word);
  return words;
}

// A value in messages and reports, six significant digits
inline std::string six_digits(double value) {
  std::ostringstream out;
  out.precision(6);
  out << value;
  return out.str();
}

// A value in reports with a fixed number of decimals
inline std::string fixed(double value, int digits) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(digits) << value;
  return text.str();
}

// A fraction as a signed percentage with two decimals: +1.25%
inline std::string percent(double fraction) {
  std::ostringstream text;
  text << std::showpos << std::fixed << std::setprecision(2) << 100 * fraction << "%";
  return text.str();
}

}  // namespace probearc
