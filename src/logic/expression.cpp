#include "logic/expression.hpp"

#include <algorithm>
#include <cctype>
#include <set>

#include "common/error.hpp"

namespace probearc::logic {

namespace {

bool name_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

}  // namespace

// PARSER
class Expression::Parser {
 public:
  Parser(const std::string& text, Expression& out) : text_(text), out_(out) {}

  int run() {
    skip_space();
    if (at_end()) fail("is empty");
    const int root = parse_or();
    skip_space();
    if (!at_end()) fail("has '" + std::string(1, text_[pos_]) + "' where an operator was expected");
    return root;
  }

 private:
  [[noreturn]] void fail(const std::string& what) const {
    throw Error("logic: expression \"" + text_ + "\" " + what + " (column " +
                std::to_string(pos_ + 1) + ")");
  }

  bool at_end() const { return pos_ >= text_.size(); }

  // Returns true when any space was skipped.
  bool skip_space() {
    const std::size_t start = pos_;
    while (!at_end() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
    return pos_ != start;
  }

  bool starts_operand() const {
    if (at_end()) return false;
    const char c = text_[pos_];
    return name_start(c) || c == '0' || c == '1' || c == '(' || c == '!';
  }

  int add(Kind kind, int left = -1, int right = -1, const std::string& pin = {}) {
    out_.nodes_.push_back({kind, pin, left, right});
    return static_cast<int>(out_.nodes_.size()) - 1;
  }

  int parse_or() {
    int left = parse_and();
    for (;;) {
      skip_space();
      if (at_end() || (text_[pos_] != '|' && text_[pos_] != '+')) return left;
      ++pos_;
      left = add(Kind::Or, left, parse_and());
    }
  }

  int parse_and() {
    int left = parse_xor();
    for (;;) {
      const std::size_t before = pos_;
      const bool spaced = skip_space();
      if (!at_end() && (text_[pos_] == '&' || text_[pos_] == '*')) {
        ++pos_;
        left = add(Kind::And, left, parse_xor());
      } else if (spaced && starts_operand()) {
        left = add(Kind::And, left, parse_xor());
      } else {
        pos_ = before;
        return left;
      }
    }
  }

  int parse_xor() {
    int left = parse_unary();
    for (;;) {
      const std::size_t before = pos_;
      skip_space();
      if (at_end() || text_[pos_] != '^') {
        pos_ = before;
        return left;
      }
      ++pos_;
      left = add(Kind::Xor, left, parse_unary());
    }
  }

  int parse_unary() {
    skip_space();
    if (!at_end() && text_[pos_] == '!') {
      ++pos_;
      return add(Kind::Not, parse_unary());
    }
    int operand = parse_primary();
    for (;;) {
      const std::size_t before = pos_;
      skip_space();
      if (at_end() || text_[pos_] != '\'') {
        pos_ = before;
        return operand;
      }
      ++pos_;
      operand = add(Kind::Not, operand);
    }
  }

  int parse_primary() {
    skip_space();
    if (at_end()) fail("ends where an operand was expected");
    const char c = text_[pos_];

    if (c == '(') {
      ++pos_;
      const int inner = parse_or();
      skip_space();
      if (at_end() || text_[pos_] != ')') fail("has an unclosed parenthesis");
      ++pos_;
      return inner;
    }

    if (std::isdigit(static_cast<unsigned char>(c))) {
      const std::size_t start = pos_;
      while (!at_end() && name_char(text_[pos_])) ++pos_;
      const std::string token = text_.substr(start, pos_ - start);
      if (token == "0") return add(Kind::False);
      if (token == "1") return add(Kind::True);
      pos_ = start;
      fail("has the constant \"" + token + "\"");
    }

    if (name_start(c)) {
      const std::size_t start = pos_;
      while (!at_end() && name_char(text_[pos_])) ++pos_;
      return add(Kind::Pin, -1, -1, text_.substr(start, pos_ - start));
    }

    fail("has '" + std::string(1, c) + "' where an operand was expected");
  }

  const std::string& text_;
  Expression& out_;
  std::size_t pos_ = 0;
};

// EXPRESSION
Expression Expression::parse(const std::string& text) {
  Expression expression;
  expression.text_ = text;
  Parser parser(expression.text_, expression);
  expression.root_ = parser.run();
  return expression;
}

std::vector<std::string> Expression::pins() const {
  std::set<std::string> found;
  for (const Node& node : nodes_) {
    if (node.kind == Kind::Pin) found.insert(node.pin);
  }
  return {found.begin(), found.end()};
}

bool Expression::evaluate_node(int index, const std::vector<int>& pin_index,
                               std::uint32_t row) const {
  const Node& node = nodes_[index];
  switch (node.kind) {
    case Kind::False: return false;
    case Kind::True: return true;
    case Kind::Pin: return row >> pin_index[index] & 1u;
    case Kind::Not: return !evaluate_node(node.left, pin_index, row);
    case Kind::And:
      return evaluate_node(node.left, pin_index, row) && evaluate_node(node.right, pin_index, row);
    case Kind::Or:
      return evaluate_node(node.left, pin_index, row) || evaluate_node(node.right, pin_index, row);
    case Kind::Xor:
      return evaluate_node(node.left, pin_index, row) != evaluate_node(node.right, pin_index, row);
  }
  throw Error("logic: expression \"" + text_ + "\" holds a node of unknown kind");
}

TruthTable Expression::table(const std::vector<std::string>& names) const {
  if (root_ < 0) throw Error("logic: expression was never parsed");
  std::vector<int> pin_index(nodes_.size(), -1);
  for (std::size_t i = 0; i < nodes_.size(); ++i) {
    if (nodes_[i].kind != Kind::Pin) continue;
    const auto found = std::find(names.begin(), names.end(), nodes_[i].pin);
    if (found == names.end()) {
      throw Error("logic: expression \"" + text_ + "\" uses pin " + nodes_[i].pin +
                  ", which is not among the cell's pins");
    }
    pin_index[i] = static_cast<int>(found - names.begin());
  }

  TruthTable result(names, '0');
  for (std::uint32_t row = 0; row < result.rows(); ++row) {
    result.set(row, evaluate_node(root_, pin_index, row) ? '1' : '0');
  }
  return result;
}

bool Expression::evaluate(const std::map<std::string, bool>& values) const {
  const auto names = pins();
  std::uint32_t row = 0;
  for (std::size_t i = 0; i < names.size(); ++i) {
    const auto found = values.find(names[i]);
    if (found == values.end()) {
      throw Error("logic: expression \"" + text_ + "\" needs a value for pin " + names[i]);
    }
    if (found->second) row |= 1u << i;
  }
  return table(names).at(row) == '1';
}

bool equivalent(const std::string& a, const std::string& b, const std::vector<std::string>& names) {
  const TruthTable left = Expression::parse(a).table(names);
  const TruthTable right = Expression::parse(b).table(names);
  for (std::uint32_t row = 0; row < left.rows(); ++row) {
    if (left.at(row) != right.at(row)) return false;
  }
  return true;
}

}  // namespace probearc::logic
