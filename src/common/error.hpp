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

}  // namespace probearc
