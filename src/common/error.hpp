#pragma once

#include <stdexcept>
#include <string>

namespace probearc {

// Every failure that a user must see carries where it came from: a file and
// line when a line of the file is at fault, the file alone when the whole file
// is (it is missing, unreadable or lacks something).
class Error : public std::runtime_error {
 public:
  explicit Error(const std::string& message) : std::runtime_error(message) {}
  Error(const std::string& file, const std::string& message)
      : std::runtime_error(file + ": " + message), file_(file) {}
  // A line below 1 is no line, so the message names the file alone
  Error(const std::string& file, int line, const std::string& message)
      : std::runtime_error(file + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + message),
        file_(file), line_(line > 0 ? line : 0) {}

  const std::string& file() const { return file_; }
  int line() const { return line_; }  // 0 when no line is at fault

 private:
  std::string file_;
  int line_ = 0;
};

// A cell that reads correctly but is outside what probearc characterises: a
// sequential cell, a cell without an output, or one that holds a device other
// than a transistor. Listing a netlist passes over such a cell with its reason
// and stops at any other error.
class Refusal : public Error {
 public:
  Refusal(const std::string& file, int line, const std::string& reason) : Error(file, line, reason), reason_(reason) {}

  const std::string& reason() const { return reason_; }  // the message without file and line

 private:
  std::string reason_;
};

}  // namespace probearc
