#include <algorithm>
#include <cctype>
#include <map>
#include <set>

#include "checks/design_path.hpp"
#include "common/error.hpp"

namespace probearc::checks {

namespace {

// TOKENS
enum class Kind { word, number, symbol, end };

struct Token {
  Kind kind = Kind::end;
  std::string text;
  bool escaped = false;                      // \name, never a keyword
  int line = 0;
};

bool is_word_start(char c) { return std::isalpha(static_cast<unsigned char>(c)) || c == '_'; }
bool is_word_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; }

std::vector<Token> tokenize(const std::string& text, const std::string& source) {
  std::vector<Token> tokens;
  int line = 1;
  std::size_t at = 0;
  auto skip_to = [&](const std::string& close, int opened) {
    const std::size_t found = text.find(close, at);
    if (found == std::string::npos) throw Error(source, opened, "'" + close + "' never comes");
    line += static_cast<int>(std::count(text.begin() + static_cast<long>(at), text.begin() + static_cast<long>(found), '\n'));
    at = found + close.size();
  };

  while (at < text.size()) {
    const char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (text.compare(at, 2, "//") == 0) {
      at = text.find('\n', at);
      if (at == std::string::npos) at = text.size();
    } else if (text.compare(at, 2, "/*") == 0) {
      at += 2;
      skip_to("*/", line);
    } else if (text.compare(at, 2, "(*") == 0 && text.compare(at, 3, "(*)") != 0) {
      at += 2;
      skip_to("*)", line);
    } else if (c == '\\') {
      const std::size_t start = ++at;
      while (at < text.size() && !std::isspace(static_cast<unsigned char>(text[at]))) ++at;
      if (at == start) throw Error(source, line, "an escaped name without characters");
      tokens.push_back({Kind::word, text.substr(start, at - start), true, line});
    } else if (is_word_start(c)) {
      const std::size_t start = at;
      while (at < text.size() && is_word_char(text[at])) ++at;
      tokens.push_back({Kind::word, text.substr(start, at - start), false, line});
    } else if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
      // A sized constant (1'b0, 4'hA) or a plain decimal number
      const std::size_t start = at;
      while (at < text.size() && std::isdigit(static_cast<unsigned char>(text[at]))) ++at;
      if (at < text.size() && text[at] == '\'') {
        ++at;
        if (at < text.size() && (text[at] == 's' || text[at] == 'S')) ++at;
        if (at >= text.size() || std::string("bBoOdDhH").find(text[at]) == std::string::npos)
          throw Error(source, line, "constant without a base: " + text.substr(start, at - start));
        ++at;
        const std::size_t digits = at;
        while (at < text.size() && (std::isxdigit(static_cast<unsigned char>(text[at])) ||
                                    std::string("xXzZ_?").find(text[at]) != std::string::npos))
          ++at;
        if (at == digits) throw Error(source, line, "constant without digits: " + text.substr(start, at - start));
      }
      tokens.push_back({Kind::number, text.substr(start, at - start), false, line});
    } else if (std::string("()[]{},;.=:#").find(c) != std::string::npos) {
      tokens.push_back({Kind::symbol, std::string(1, c), false, line});
      ++at;
    } else {
      throw Error(source, line, std::string("unexpected character '") + c + "'");
    }
  }
  tokens.push_back({Kind::end, "", false, line});
  return tokens;
}

// BITS OF A CONSTANT
// MSB first; "1'b0" and "1'b1" are the constant nets, and x or z leaves a bit open.
std::vector<std::string> constant_bits(const std::string& text, const std::string& source, int line) {
  const std::size_t tick = text.find('\'');
  if (tick == std::string::npos) throw Error(source, line, "plain number " + text + " where a net is needed");
  if (tick == 0) throw Error(source, line, "constant " + text + " has no width");
  const int width = std::stoi(text.substr(0, tick));
  std::size_t at = tick + 1;
  if (text[at] == 's' || text[at] == 'S') ++at;
  const char base = static_cast<char>(std::tolower(static_cast<unsigned char>(text[at])));
  std::string digits;
  for (char c : text.substr(at + 1))
    if (c != '_') digits += static_cast<char>(std::tolower(static_cast<unsigned char>(c)));

  int per_digit = 0;
  if (base == 'b') per_digit = 1;
  else if (base == 'o') per_digit = 3;
  else if (base == 'h') per_digit = 4;
  else throw Error(source, line, "decimal constant " + text + " where bits are needed");

  std::vector<std::string> bits;
  for (char c : digits) {
    if (c == 'x' || c == 'z' || c == '?') {
      for (int k = 0; k < per_digit; ++k) bits.push_back("");
      continue;
    }
    const int value = std::isdigit(static_cast<unsigned char>(c)) ? c - '0' : c - 'a' + 10;
    if (value >= (1 << per_digit)) throw Error(source, line, "digit '" + std::string(1, c) + "' out of its base in " + text);
    for (int k = per_digit - 1; k >= 0; --k) bits.push_back((value >> k) & 1 ? "1'b1" : "1'b0");
  }
  if (width < 1) throw Error(source, line, "constant " + text + " has no bits");
  // Narrower digits are padded with zeros (or x, z), wider ones cut from the left
  while (static_cast<int>(bits.size()) < width) bits.insert(bits.begin(), bits.empty() ? "1'b0" : (bits.front().empty() ? "" : "1'b0"));
  if (static_cast<int>(bits.size()) > width) bits.erase(bits.begin(), bits.end() - width);
  return bits;
}

struct Range {
  bool vector = false;
  int msb = 0, lsb = 0;
};

class Parser {
 public:
  Parser(const std::string& text, const std::string& source) : tokens_(tokenize(text, source)), source_(source) {}

  MappedNetlist run() {
    MappedNetlist netlist;
    expect_word("module");
    netlist.module = name("a module name");
    std::vector<std::pair<std::string, int>> header;
    if (accept("(")) {
      if (!accept(")")) {
        do {
          if (is_word("input") || is_word("output") || is_word("inout"))
            fail("ANSI port declarations are not read; the netlist must declare its ports in the body as Yosys writes them");
          const int line = peek().line;
          header.emplace_back(name("a port name"), line);
        } while (accept(","));
        expect(")");
      }
    }
    expect(";");

    while (!is_word("endmodule")) {
      if (peek().kind == Kind::end) fail("the module has no endmodule");
      if (is_word("input") || is_word("output") || is_word("inout") || is_word("wire")) {
        declaration();
      } else if (is_word("assign")) {
        next();
        do {
          const int line = peek().line;
          const auto left = expression();
          expect("=");
          const auto right = expression();
          if (left.size() != right.size())
            throw Error(source_, line, "assign of " + std::to_string(right.size()) + " bits to " +
                                           std::to_string(left.size()) + " bits");
          for (std::size_t k = 0; k < left.size(); ++k) {
            if (left[k].empty() || (left[k] == "1'b0" || left[k] == "1'b1"))
              throw Error(source_, line, "assign to a constant");
            if (!right[k].empty()) join(left[k], right[k], line);
          }
        } while (accept(","));
        expect(";");
      } else if (peek().kind == Kind::word && !peek().escaped &&
                 std::set<std::string>{"reg", "always", "initial", "parameter", "localparam", "generate", "function",
                                       "task", "module", "supply0", "supply1", "tri", "integer"}
                     .count(peek().text)) {
        fail("'" + peek().text + "' is not part of a mapped netlist of cell instances");
      } else {
        netlist.instances.push_back(instance());
      }
    }
    next();
    if (peek().kind != Kind::end) {
      if (is_word("module")) fail("a second module; the netlist must hold exactly one");
      fail("text after endmodule");
    }

    // PORTS
    for (const auto& [port, line] : header) {
      if (!directions_.count(port)) throw Error(source_, line, "port " + port + " is not declared input or output");
    }
    for (const auto& [port, direction] : declared_ports_) {
      if (std::none_of(header.begin(), header.end(), [&](const auto& item) { return item.first == port; }))
        fail_at(direction.second, "port " + port + " is declared but not in the module header");
    }
    for (const auto& port : port_order_) {
      const std::string& direction = directions_.at(port);
      for (const auto& bit : bits_of(port)) {
        if (direction != "output") netlist.inputs.push_back(bit);
        if (direction != "input") netlist.outputs.push_back(bit);
      }
    }

    // NETS
    if (find("1'b0") == find("1'b1")) fail_at(tie_line_, "a net is tied both high and low");
    std::map<std::string, std::string> name_of_class;
    auto name_class = [&](const std::string& bit) {
      std::string& chosen = name_of_class[find(bit)];
      if (chosen == "1'b0" || chosen == "1'b1") return;
      if (bit == "1'b0" || bit == "1'b1") chosen = bit;
      else if (chosen.empty()) chosen = bit;
    };
    name_class("1'b0");
    name_class("1'b1");
    for (const auto& port : port_order_)
      for (const auto& bit : bits_of(port)) name_class(bit);
    for (const auto& [bit, parent] : parent_) name_class(bit);
    for (const auto& [bit, parent] : parent_) {
      if (bit != "1'b0" && bit != "1'b1") netlist.net_of[bit] = name_of_class.at(find(bit));
    }
    for (auto& instance : netlist.instances) {
      for (auto& [pin, net] : instance.nets)
        if (!net.empty()) net = name_of_class.at(find(net));
    }
    return netlist;
  }

 private:
  // TOKEN STREAM
  const Token& peek() const { return tokens_[position_]; }
  const Token& next() { return tokens_[position_ < tokens_.size() - 1 ? position_++ : position_]; }
  bool is_word(const std::string& text) const { return peek().kind == Kind::word && !peek().escaped && peek().text == text; }
  bool accept(const std::string& symbol) {
    if (peek().kind != Kind::symbol || peek().text != symbol) return false;
    next();
    return true;
  }
  [[noreturn]] void fail(const std::string& message) const { throw Error(source_, peek().line, message); }
  [[noreturn]] void fail_at(int line, const std::string& message) const { throw Error(source_, line, message); }
  void expect(const std::string& symbol) {
    if (!accept(symbol))
      fail("expected '" + symbol + "', found " + (peek().kind == Kind::end ? "the end of the file" : "'" + peek().text + "'"));
  }
  void expect_word(const std::string& word) {
    if (!is_word(word)) fail("expected '" + word + "'");
    next();
  }
  std::string name(const std::string& what) {
    if (peek().kind != Kind::word) fail("expected " + what);
    return next().text;
  }
  int whole_number() {
    if (peek().kind != Kind::number || peek().text.find('\'') != std::string::npos) fail("expected a bit index");
    return std::stoi(next().text);
  }

  // DECLARATIONS
  Range range() {
    Range result;
    if (!accept("[")) return result;
    result.vector = true;
    result.msb = whole_number();
    expect(":");
    result.lsb = whole_number();
    expect("]");
    return result;
  }

  void declaration() {
    const std::string kind = next().text;
    const int line = peek().line;
    if (is_word("signed") || is_word("wire")) next();
    const Range declared = range();
    do {
      const std::string item = name("a net name");
      if (peek().kind == Kind::symbol && peek().text == "=") fail("a declaration with a value is not read");
      auto found = ranges_.find(item);
      if (found != ranges_.end() && (found->second.vector != declared.vector || found->second.msb != declared.msb ||
                                     found->second.lsb != declared.lsb))
        fail_at(line, item + " is declared again with another width");
      ranges_[item] = declared;
      for (const auto& bit : bits_of(item)) parent_.emplace(bit, bit);
      if (kind != "wire") {
        if (directions_.count(item)) fail_at(line, "port " + item + " is declared twice");
        directions_[item] = kind;
        declared_ports_[item] = {kind, line};
        port_order_.push_back(item);
      }
    } while (accept(","));
    expect(";");
  }

  std::vector<std::string> bits_of(const std::string& item) const {
    const auto found = ranges_.find(item);
    if (found == ranges_.end() || !found->second.vector) return {item};
    std::vector<std::string> bits;
    const Range& r = found->second;
    const int step = r.msb >= r.lsb ? -1 : 1;
    for (int index = r.msb;; index += step) {
      bits.push_back(item + "[" + std::to_string(index) + "]");
      if (index == r.lsb) break;
    }
    return bits;
  }

  // EXPRESSIONS
  // Bits MSB first, as net names, constants or "" for an open bit.
  std::vector<std::string> expression() {
    if (accept("{")) {
      std::vector<std::string> bits;
      do {
        const auto part = expression();
        bits.insert(bits.end(), part.begin(), part.end());
      } while (accept(","));
      expect("}");
      return bits;
    }
    if (peek().kind == Kind::number) {
      const Token& token = next();
      return constant_bits(token.text, source_, token.line);
    }
    const int line = peek().line;
    const std::string item = name("a net, a constant or a concatenation");
    auto found = ranges_.find(item);
    if (found == ranges_.end()) {
      // An undeclared name is an implicit one-bit wire, as in Verilog
      ranges_[item] = Range{};
      parent_.emplace(item, item);
      found = ranges_.find(item);
    }
    if (!accept("[")) return bits_of(item);
    if (!found->second.vector) fail_at(line, item + " is not a vector");
    const int first = whole_number();
    int last = first;
    if (accept(":")) last = whole_number();
    expect("]");
    const Range& r = found->second;
    auto inside = [&](int index) { return (index - r.msb) * (index - r.lsb) <= 0; };
    if (!inside(first) || !inside(last)) fail_at(line, item + "[" + std::to_string(first) + "] is outside its range");
    std::vector<std::string> bits;
    const int step = first >= last ? -1 : 1;
    for (int index = first;; index += step) {
      bits.push_back(item + "[" + std::to_string(index) + "]");
      if (index == last) break;
    }
    return bits;
  }

  NetlistInstance instance() {
    NetlistInstance result;
    result.line = peek().line;
    result.cell = name("a cell name");
    if (accept("#")) fail("instance parameters are not read");
    result.name = name("an instance name");
    if (peek().kind == Kind::symbol && peek().text == "[") fail("instance arrays are not read");
    expect("(");
    if (!accept(")")) {
      do {
        if (!accept(".")) fail("connections must be named (.PIN(net)) in instance " + result.name);
        const int line = peek().line;
        const std::string pin = name("a pin name");
        expect("(");
        std::vector<std::string> bits;
        if (!(peek().kind == Kind::symbol && peek().text == ")")) bits = expression();
        expect(")");
        if (bits.size() > 1)
          throw Error(source_, line, "pin " + pin + " of " + result.name + " takes " + std::to_string(bits.size()) + " bits");
        if (result.nets.count(pin)) throw Error(source_, line, "pin " + pin + " of " + result.name + " is connected twice");
        result.nets[pin] = bits.empty() ? "" : bits.front();
        if (!bits.empty() && !bits.front().empty()) parent_.emplace(bits.front(), bits.front());
      } while (accept(","));
      expect(")");
    }
    expect(";");
    if (!instance_names_.insert(result.name).second) fail_at(result.line, "instance " + result.name + " is repeated");
    return result;
  }

  // NET CLASSES
  std::string find(const std::string& bit) {
    parent_.emplace(bit, bit);
    std::string root = bit;
    while (parent_.at(root) != root) root = parent_.at(root);
    for (std::string at = bit; parent_.at(at) != root;) {
      std::string up = parent_.at(at);
      parent_[at] = root;
      at = up;
    }
    return root;
  }
  void join(const std::string& left, const std::string& right, int line) {
    const std::string a = find(left), b = find(right);
    if (a == b) return;
    parent_[a] = b;
    if (!tie_line_ && find("1'b0") == find("1'b1")) tie_line_ = line;
  }

  std::vector<Token> tokens_;
  std::size_t position_ = 0;
  std::string source_;
  std::map<std::string, Range> ranges_;
  std::map<std::string, std::string> directions_;
  std::map<std::string, std::pair<std::string, int>> declared_ports_;
  std::vector<std::string> port_order_;
  std::map<std::string, std::string> parent_;
  std::set<std::string> instance_names_;
  int tie_line_ = 0;
};

}  // namespace

const NetlistInstance* MappedNetlist::instance(const std::string& name) const {
  for (const auto& item : instances)
    if (item.name == name) return &item;
  return nullptr;
}

std::string MappedNetlist::port_net(const std::string& port) const {
  const bool known = std::find(inputs.begin(), inputs.end(), port) != inputs.end() ||
                     std::find(outputs.begin(), outputs.end(), port) != outputs.end();
  if (!known) throw Error("module " + module + " has no port " + port);
  return net_of.at(port);
}

MappedNetlist parse_mapped_netlist(const std::string& text, const std::string& source) {
  if (text.find_first_not_of(" \t\r\n") == std::string::npos) throw Error(source, "the netlist is empty");
  return Parser(text, source).run();
}

}  // namespace probearc::checks
