#pragma once

#include <map>
#include <string>
#include <vector>

#include "logic/cover.hpp"

namespace probearc::logic {

// Liberty Boolean expression. Precedence from high to low: ! and ', then ^,
// then & * and a space between operands, then | +.
class Expression {
 public:
  static Expression parse(const std::string& text);

  const std::string& text() const { return text_; }
  std::vector<std::string> pins() const;  // sorted, each once

  bool evaluate(const std::map<std::string, bool>& values) const;
  TruthTable table(const std::vector<std::string>& names) const;  // '0' and '1' per row

 private:
  enum class Kind { False, True, Pin, Not, And, Or, Xor };
  struct Node {
    Kind kind;
    std::string pin;
    int left = -1;
    int right = -1;
  };
  class Parser;

  bool evaluate_node(int index, const std::vector<int>& pin_index, std::uint32_t row) const;

  std::string text_;
  std::vector<Node> nodes_;
  int root_ = -1;
};

bool equivalent(const std::string& a, const std::string& b, const std::vector<std::string>& names);

}  // namespace probearc::logic
