#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <optional>
#include <sstream>

#include "common/error.hpp"
#include "liberty/liberty.hpp"
#include "liberty/text.hpp"

namespace probearc::liberty {

namespace {

// TOKENS
enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
  Kind kind;
  std::string text;
  int line;
};

bool is_word_char(char c) {
  switch (c) {
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"': case '\\':
      return false;
    default:
      return !std::isspace(static_cast<unsigned char>(c));
  }
}

class Lexer {
 public:
  Lexer(const std::string& text, const std::string& file) : text_(text), file_(file) {}

  std::vector<Token> run() {
    std::vector<Token> tokens;
    tokens.reserve(text_.size() / 8);
    while (at_ < text_.size()) {
      const char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (starts_comment(at_)) {
        skip_comment();
      } else if (c == '\\') {
        if (!skip_continuation()) throw Error(file_, line_, "'\\' outside a string is not a line continuation");
      } else if (c == '"') {
        tokens.push_back(quoted());
      } else if (!is_word_char(c)) {
        tokens.push_back({punctuation(c), std::string(1, c), line_});
        ++at_;
      } else {
        const std::size_t start = at_;
        while (at_ < text_.size() && is_word_char(text_[at_]) && !starts_comment(at_)) ++at_;
        tokens.push_back({Kind::word, text_.substr(start, at_ - start), line_});
      }
    }
    tokens.push_back({Kind::end, "end of file", line_});
    return tokens;
  }

 private:
  bool starts_comment(std::size_t i) const {
    return text_[i] == '/' && i + 1 < text_.size() && text_[i + 1] == '*';
  }

  void skip_comment() {
    const std::size_t close = text_.find("*/", at_ + 2);
    if (close == std::string::npos) throw Error(file_, line_, "comment is not closed");
    line_ += static_cast<int>(std::count(text_.begin() + static_cast<long>(at_),
                                         text_.begin() + static_cast<long>(close), '\n'));
    at_ = close + 2;
  }

  // Backslash, optional blanks, newline. Leaves at_ after the newline.
  bool skip_continuation() {
    std::size_t k = at_ + 1;
    while (k < text_.size() && (text_[k] == ' ' || text_[k] == '\t' || text_[k] == '\r')) ++k;
    if (k >= text_.size() || text_[k] != '\n') return false;
    at_ = k + 1;
    ++line_;
    return true;
  }

  Token quoted() {
    const int start = line_;
    std::string value;
    ++at_;
    for (;;) {
      if (at_ >= text_.size()) throw Error(file_, start, "string is not closed");
      const char c = text_[at_];
      if (c == '"') break;
      if (c == '\n') throw Error(file_, start, "string is not closed on its line");
      if (c == '\\') {
        if (skip_continuation()) continue;
        if (at_ + 1 < text_.size() && text_[at_ + 1] == '"') {
          value += '"';
          at_ += 2;
          continue;
        }
      }
      value += c;
      ++at_;
    }
    ++at_;
    return {Kind::string, std::move(value), start};
  }

  static Kind punctuation(char c) {
    switch (c) {
      case '(': return Kind::open_paren;
      case ')': return Kind::close_paren;
      case '{': return Kind::open_brace;
      case '}': return Kind::close_brace;
      case ':': return Kind::colon;
      case ';': return Kind::semicolon;
      default: return Kind::comma;
    }
  }

  const std::string& text_;
  const std::string& file_;
  std::size_t at_ = 0;
  int line_ = 1;
};

// TABLE SHAPES
struct TemplateShape {
  int variables = 0;
  std::size_t size_1 = 0, size_2 = 0;   // 0 when the template gives no index
};

std::string describe(const Group& group) {
  std::string text = group.type + " (";
  for (std::size_t i = 0; i < group.names.size(); ++i) text += (i ? ", " : "") + group.names[i];
  return text + ")";
}

// PARSER
class Parser {
 public:
  Parser(std::vector<Token> tokens, const std::string& file) : tokens_(std::move(tokens)), file_(file) {}

  Group top() {
    if (peek().kind == Kind::end) throw Error(file_, peek().line, "no Liberty group in the text");
    const Token name = take();
    if (name.kind != Kind::word) fail(name, "expected a group name");
    if (peek().kind != Kind::open_paren) fail(peek(), "expected '(' after '" + name.text + "'");
    take();
    std::vector<std::string> names;
    std::vector<int> lines;
    value_list(names, lines);
    if (peek().kind != Kind::open_brace) fail(peek(), "expected '{' to open group '" + name.text + "'");
    take();
    Group root = group_body(name, std::move(names));
    const Token& rest = peek();
    if (rest.kind == Kind::close_brace) fail(rest, "unbalanced '}' after the end of " + describe(root));
    if (rest.kind != Kind::end) fail(rest, "text after the end of " + describe(root));
    return root;
  }

 private:
  const Token& peek() const { return tokens_[at_]; }
  const Token& take() { return tokens_[at_ < tokens_.size() - 1 ? at_++ : at_]; }

  [[noreturn]] void fail(const Token& token, const std::string& message) const {
    throw Error(file_, token.line, message);
  }

  // After '(', up to and including ')'.
  void value_list(std::vector<std::string>& values, std::vector<int>& lines) {
    if (peek().kind == Kind::close_paren) {
      take();
      return;
    }
    for (;;) {
      const Token& value = take();
      if (value.kind != Kind::word && value.kind != Kind::string) fail(value, "expected a value in '( )'");
      values.push_back(value.text);
      lines.push_back(value.line);
      const Token& next = take();
      if (next.kind == Kind::close_paren) return;
      if (next.kind != Kind::comma) fail(next, "expected ',' or ')' after '" + value.text + "'");
    }
  }

  Group group_body(const Token& type, std::vector<std::string> names) {
    Group group;
    group.type = type.text;
    group.names = std::move(names);
    group.line = type.line;
    for (;;) {
      const Token& next = peek();
      if (next.kind == Kind::close_brace) {
        take();
        break;
      }
      if (next.kind == Kind::end) {
        throw Error(file_, group.line, describe(group) + " is not closed (missing '}')");
      }
      statement(group);
    }
    check_group(group);
    return group;
  }

  void statement(Group& parent) {
    const Token name = take();
    if (name.kind != Kind::word) fail(name, "expected an attribute or group name in " + describe(parent));
    const Token& next = take();

    if (next.kind == Kind::colon) {
      const Token value = take();
      if (value.kind != Kind::word && value.kind != Kind::string) {
        fail(value, "attribute '" + name.text + "' has no value");
      }
      if (peek().kind != Kind::semicolon) fail(value, "missing ';' after attribute '" + name.text + "'");
      take();
      parent.attributes.push_back({name.text, {value.text}, false, name.line, {value.line}});
      return;
    }

    if (next.kind == Kind::open_paren) {
      Attribute attribute{name.text, {}, true, name.line, {}};
      value_list(attribute.values, attribute.value_lines);
      const Token& close = tokens_[at_ - 1];
      const Token& after = peek();
      if (after.kind == Kind::semicolon) {
        take();
        parent.attributes.push_back(std::move(attribute));
        return;
      }
      if (after.kind == Kind::open_brace) {
        take();
        parent.groups.push_back(group_body(name, std::move(attribute.values)));
        return;
      }
      fail(close, "missing ';' or '{' after '" + name.text + " (...)'");
    }

    fail(next, "expected ':' or '(' after '" + name.text + "'");
  }

  // TABLE CHECKS
  void check_group(const Group& group) {
    std::optional<std::vector<double>> index[3];
    for (int k = 0; k < 3; ++k) {
      const std::string key = "index_" + std::to_string(k + 1);
      const Attribute* attribute = detail::find_attribute(group, key, file_);
      if (!attribute) continue;
      if (!attribute->complex || attribute->values.size() != 1) {
        throw Error(file_, attribute->line, key + " must be one quoted list of numbers");
      }
      index[k] = detail::number_list(attribute->values[0], file_, attribute->line, key);
      detail::check_increasing(*index[k], file_, attribute->line, key);
    }

    const bool is_template = group.type.size() > 9 &&
                             group.type.compare(group.type.size() - 9, 9, "_template") == 0;
    if (is_template && !group.names.empty()) {
      TemplateShape shape;
      for (int k = 1; k <= 3; ++k) {
        if (detail::find_attribute(group, "variable_" + std::to_string(k), file_)) shape.variables = k;
      }
      if (index[0]) shape.size_1 = index[0]->size();
      if (index[1]) shape.size_2 = index[1]->size();
      templates_[group.names[0]] = shape;
    }

    const Attribute* values = detail::find_attribute(group, "values", file_);
    if (values) check_table(group, *values, index);
  }

  void check_table(const Group& group, const Attribute& values,
                   const std::optional<std::vector<double>> (&index)[3]) {
    if (!values.complex || values.values.empty()) {
      throw Error(file_, values.line, "values of " + describe(group) + " must be a list of quoted rows");
    }
    if (index[2]) throw Error(file_, values.line, describe(group) + " has index_3, which is not supported");

    std::vector<std::size_t> lengths;
    for (std::size_t r = 0; r < values.values.size(); ++r) {
      lengths.push_back(detail::number_list(values.values[r], file_, values.value_lines[r], "values").size());
    }

    const std::string name = group.names.empty() ? "" : group.names[0];
    if (name == "scalar") {
      if (lengths.size() != 1 || lengths[0] != 1) {
        throw Error(file_, values.line, describe(group) + " must hold exactly one value");
      }
      return;
    }

    const auto found = templates_.find(name);
    const TemplateShape* shape = found == templates_.end() ? nullptr : &found->second;
    const int variables = shape ? shape->variables : (index[1] ? 2 : 0);
    if (variables > 2) {
      throw Error(file_, values.line, describe(group) + " has three variables, which is not supported");
    }

    const std::size_t size_1 = index[0] ? index[0]->size() : (shape ? shape->size_1 : 0);
    const std::size_t size_2 = index[1] ? index[1]->size() : (shape ? shape->size_2 : 0);

    if (variables == 1) {
      if (lengths.size() != 1) {
        throw Error(file_, values.line, describe(group) + " is one-dimensional but has " +
                                            detail::counted(lengths.size(), "row"));
      }
      if (size_1 && lengths[0] != size_1) {
        throw Error(file_, values.value_lines[0], describe(group) + " has " + detail::counted(lengths[0], "value") +
                                                      " but index_1 has " + detail::counted(size_1, "point"));
      }
      return;
    }
    if (variables == 2) {
      if (size_1 && lengths.size() != size_1) {
        throw Error(file_, values.line, describe(group) + " has " + detail::counted(lengths.size(), "row") +
                                            " but index_1 has " + detail::counted(size_1, "point"));
      }
      for (std::size_t r = 0; size_2 && r < lengths.size(); ++r) {
        if (lengths[r] != size_2) {
          throw Error(file_, values.value_lines[r],
                      describe(group) + " row " + std::to_string(r + 1) + " has " +
                          detail::counted(lengths[r], "value") + " but index_2 has " + detail::counted(size_2, "point"));
        }
      }
    }
  }

  std::vector<Token> tokens_;
  const std::string& file_;
  std::size_t at_ = 0;
  std::map<std::string, TemplateShape> templates_;
};

}  // namespace

Group parse(const std::string& text, const std::string& file_label) {
  Parser parser(Lexer(text, file_label).run(), file_label);
  return parser.top();
}

Group parse_file(const std::string& path) {
  return parse(detail::read_text(path), path);
}

}  // namespace probearc::liberty
