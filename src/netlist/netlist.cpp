#include "netlist/netlist.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/pdk.hpp"

namespace probearc::netlist {

namespace {

constexpr int kMaxDepth = 16;  // instance levels below the requested cell

const char* const kNmos = "sg13_lv_nmos";
const char* const kPmos = "sg13_lv_pmos";

struct Token {
  std::string text;
  int line = 0;
};

struct Statement {
  std::vector<Token> tokens;
  int line = 0;
};

struct Block {
  std::string name;
  int line = 0;
  std::vector<Token> header;  // everything after the name
  std::vector<Statement> body;
};

struct Index {
  std::vector<Block> blocks;
  std::map<std::string, std::size_t> by_name;  // folded name
};

std::string fold(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return std::tolower(c); });
  return text;
}

bool is_blank(char c) { return c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v'; }

bool has_equals(const Token& token) { return token.text.find('=') != std::string::npos; }

bool is_mos_model(const std::string& model) {
  std::string folded = fold(model);
  return folded == kNmos || folded == kPmos;
}

// A missing or unreadable file is the file's fault, not a line's
std::string read_text(const std::string& path) {
  std::error_code code;
  if (!std::filesystem::exists(path, code)) throw Error(path, "no such netlist file");
  if (std::filesystem::is_directory(path, code)) throw Error(path, "is a folder, not a netlist file");
  std::ifstream stream(path, std::ios::binary);
  if (!stream) throw Error(path, "cannot open netlist");
  std::ostringstream buffer;
  buffer << stream.rdbuf();
  if (stream.bad()) throw Error(path, "cannot read netlist");
  return buffer.str();
}

// Levenshtein distance of the folded names, as cells are looked up folded
std::size_t edit_distance(const std::string& a, const std::string& b) {
  const std::string x = fold(a), y = fold(b);
  std::vector<std::size_t> row(y.size() + 1);
  for (std::size_t j = 0; j <= y.size(); ++j) row[j] = j;
  for (std::size_t i = 1; i <= x.size(); ++i) {
    std::size_t diagonal = row[0];
    row[0] = i;
    for (std::size_t j = 1; j <= y.size(); ++j) {
      std::size_t above = row[j];
      row[j] = std::min({row[j] + 1, row[j - 1] + 1, diagonal + (x[i - 1] == y[j - 1] ? 0 : 1)});
      diagonal = above;
    }
  }
  return row[y.size()];
}

// "; nearest: a, b, c", the cells of names closest to cell_name
std::string nearest_text(const std::string& cell_name, const std::vector<std::string>& names) {
  std::string text;
  auto nearest = nearest_names(cell_name, names);
  for (std::size_t k = 0; k < nearest.size(); ++k) text += (k == 0 ? "; nearest: " : ", ") + nearest[k];
  return text;
}

// TOKENS

// Drop the inline comment. A dollar only starts one at the line start or after
// a blank, because CDL and SPICE net names may hold a dollar.
std::string strip_inline_comment(const std::string& line) {
  std::size_t end = line.size();
  for (std::size_t i = 0; i < line.size(); ++i) {
    if (line[i] == ';' || (line[i] == '$' && (i == 0 || is_blank(line[i - 1])))) {
      end = i;
      break;
    }
  }
  return line.substr(0, end);
}

// Join "w = 1u", "w= 1u" and "w =1u" into one w=1u token.
std::vector<Token> join_assignments(const std::vector<Token>& words) {
  std::vector<Token> tokens;
  for (std::size_t i = 0; i < words.size(); ++i) {
    Token token = words[i];
    bool bare_equals = token.text == "=";
    if ((bare_equals || token.text.front() == '=') && !tokens.empty() &&
        !has_equals(tokens.back())) {
      tokens.back().text += token.text;
      token = tokens.back();
      tokens.pop_back();
    }
    if (token.text.back() == '=' && i + 1 < words.size() && !has_equals(words[i + 1])) {
      token.text += words[i + 1].text;
      ++i;
    }
    tokens.push_back(token);
  }
  return tokens;
}

std::vector<Token> split_words(const std::string& text, int line) {
  std::vector<Token> words;
  std::size_t i = 0;
  while (i < text.size()) {
    while (i < text.size() && is_blank(text[i])) ++i;
    std::size_t start = i;
    while (i < text.size() && !is_blank(text[i])) ++i;
    if (i > start) words.push_back({text.substr(start, i - start), line});
  }
  return words;
}

// Comment lines are dropped before continuations are joined, as ngspice does,
// so a '+' line after a comment still continues the card above it.
std::vector<Statement> split_statements(const std::string& text, const std::string& file) {
  std::vector<Statement> statements;
  std::istringstream stream(text);
  std::string raw;
  int line = 0;
  bool open = false;
  while (std::getline(stream, raw)) {
    ++line;
    std::size_t first = 0;
    while (first < raw.size() && is_blank(raw[first])) ++first;
    if (first == raw.size() || raw[first] == '*') continue;

    std::string body = strip_inline_comment(raw);
    bool continuation = raw[first] == '+';
    if (continuation) body = body.substr(first + 1);
    std::vector<Token> words = split_words(body, line);

    if (continuation) {
      if (!open) throw Error(file, line, "continuation line with no card above it");
      auto& tokens = statements.back().tokens;
      tokens.insert(tokens.end(), words.begin(), words.end());
      continue;
    }
    if (words.empty()) continue;
    statements.push_back({std::move(words), line});
    open = true;
  }
  for (auto& statement : statements) statement.tokens = join_assignments(statement.tokens);
  return statements;
}

// FORMAT

bool is_pininfo(const std::string& raw) {
  std::size_t first = 0;
  while (first < raw.size() && is_blank(raw[first])) ++first;
  return fold(raw.substr(first, 9)) == "*.pininfo";
}

std::vector<Token> positional_tokens(const Statement& statement) {
  std::vector<Token> positional;
  for (std::size_t i = 1; i < statement.tokens.size(); ++i) {
    const Token& token = statement.tokens[i];
    if (has_equals(token)) break;
    if (token.text == "/") continue;
    positional.push_back(token);
  }
  if (!positional.empty() && positional.back().text.front() == '/')
    positional.back().text.erase(0, 1);
  return positional;
}

Format detect(const std::string& text, const std::vector<Statement>& statements,
              const std::string& file) {
  int cdl_line = 0;
  std::string cdl_reason;
  std::istringstream stream(text);
  std::string raw;
  for (int line = 1; std::getline(stream, raw); ++line) {
    if (is_pininfo(raw)) {
      cdl_line = line;
      cdl_reason = "*.PININFO";
      break;
    }
  }

  int spice_line = 0;
  for (const auto& statement : statements) {
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(statement.tokens[0].text[0])));
    if (kind == 'm' && (cdl_line == 0 || statement.line < cdl_line)) {
      cdl_line = statement.line;
      cdl_reason = "M device";
    }
    if (kind == 'x' && spice_line == 0) {
      auto positional = positional_tokens(statement);
      if (!positional.empty() && is_mos_model(positional.back().text)) spice_line = statement.line;
    }
  }

  if (cdl_line && spice_line)
    throw Error(file, spice_line,
                "X instance of a MOSFET model in a file that is CDL by its " + cdl_reason +
                    " on line " + std::to_string(cdl_line));
  if (cdl_line) return Format::Cdl;
  if (spice_line) return Format::Spice;
  throw Error(file,
              "neither CDL nor SPICE: no *.PININFO, no M device and no X instance of " +
                  std::string(kNmos) + " or " + kPmos);
}

// SUBCIRCUITS

Index build_index(const std::vector<Statement>& statements, const std::string& file) {
  Index index;
  Block* open = nullptr;
  for (const auto& statement : statements) {
    const auto& tokens = statement.tokens;
    std::string card = fold(tokens[0].text);

    if (card == ".subckt") {
      if (open)
        throw Error(file, open->line,
                    "subcircuit " + open->name + " has no .ends before the .subckt on line " +
                        std::to_string(statement.line));
      if (tokens.size() < 2) throw Error(file, statement.line, ".subckt without a name");
      std::string key = fold(tokens[1].text);
      auto found = index.by_name.find(key);
      if (found != index.by_name.end())
        throw Error(file, statement.line,
                    "subcircuit " + tokens[1].text + " is defined again (first on line " +
                        std::to_string(index.blocks[found->second].line) + ")");
      index.by_name.emplace(key, index.blocks.size());
      index.blocks.push_back({tokens[1].text, statement.line,
                              std::vector<Token>(tokens.begin() + 2, tokens.end()), {}});
      open = &index.blocks.back();
      continue;
    }

    if (card == ".ends") {
      if (!open) throw Error(file, statement.line, ".ends with no open .subckt");
      if (tokens.size() > 2) throw Error(file, statement.line, "text after the .ends name");
      if (tokens.size() == 2 && fold(tokens[1].text) != fold(open->name))
        throw Error(file, statement.line,
                    ".ends " + tokens[1].text + " closes subcircuit " + open->name);
      open = nullptr;
      continue;
    }

    if (card == ".end") {
      if (open) throw Error(file, open->line, "subcircuit " + open->name + " has no .ends before .end");
      break;
    }

    if (open) open->body.push_back(statement);
  }
  if (open) throw Error(file, open->line, "subcircuit " + open->name + " has no .ends");
  return index;
}

std::vector<std::string> block_ports(const Block& block, const std::string& file) {
  std::vector<std::string> ports;
  std::map<std::string, int> seen;
  for (const auto& token : block.header) {
    if (has_equals(token) || fold(token.text) == "params:")
      throw Error(file, token.line,
                  "subcircuit parameters on the .subckt line of " + block.name +
                      " are not supported");
    if (!seen.emplace(fold(token.text), 0).second)
      throw Error(file, token.line,
                  "port " + token.text + " appears twice on the .subckt line of " + block.name);
    ports.push_back(token.text);
  }
  return ports;
}

// DEVICE CARDS

struct Card {
  std::string name;
  std::vector<Token> nodes;
  Token model;
  std::map<std::string, double> parameters;  // folded name
  int line = 0;
};

Card read_card(const Statement& statement, const std::string& file) {
  Card card;
  card.name = statement.tokens[0].text;
  card.line = statement.line;

  auto positional = positional_tokens(statement);
  if (positional.empty()) throw Error(file, statement.line, card.name + " has no model");
  card.model = positional.back();
  card.nodes.assign(positional.begin(), positional.end() - 1);

  bool in_parameters = false;
  for (std::size_t i = 1; i < statement.tokens.size(); ++i) {
    const Token& token = statement.tokens[i];
    if (has_equals(token)) in_parameters = true;
    if (!in_parameters) continue;

    std::size_t equals = token.text.find('=');
    if (equals == std::string::npos)
      throw Error(file, token.line, card.name + ": parameter " + token.text + " has no value");
    std::string key = fold(token.text.substr(0, equals));
    std::string value = token.text.substr(equals + 1);
    if (key.empty()) throw Error(file, token.line, card.name + ": '" + token.text + "' has no parameter name");
    if (value.empty()) throw Error(file, token.line, card.name + ": parameter " + key + " has no value");
    if (value.find('=') != std::string::npos)
      throw Error(file, token.line, card.name + ": garbled parameter '" + token.text + "'");

    double number = 0;
    try {
      number = parse_value(value);
    } catch (const Error& error) {
      throw Error(file, token.line, card.name + ": parameter " + key + ": " + error.what());
    }
    if (!card.parameters.emplace(key, number).second)
      throw Error(file, token.line, card.name + ": parameter " + key + " given twice");
  }
  return card;
}

double positive_parameter(const Card& card, const std::string& key, const std::string& file,
                          bool required, double fallback) {
  auto found = card.parameters.find(key);
  if (found == card.parameters.end()) {
    if (required) throw Error(file, card.line, card.name + " has no " + key);
    return fallback;
  }
  if (!(found->second > 0))
    throw Error(file, card.line, card.name + ": " + key + " must be positive");
  return found->second;
}

// FLATTENING

class Flattener {
 public:
  Flattener(const Index& index, const std::string& file, std::vector<Device>& devices)
      : index_(index), file_(file), devices_(devices) {}

  void expand(const Block& block, const std::string& prefix,
              std::map<std::string, std::string> nets, double multiplier) {
    stack_.push_back(&block);
    std::set<std::string> names;
    for (const auto& statement : block.body) {
      const std::string& name = statement.tokens[0].text;
      if (name[0] == '.')
        throw Error(file_, statement.line,
                    "control card " + name + " inside subcircuit " + block.name +
                        " is not supported");
      if (!names.insert(fold(name)).second)
        throw Error(file_, statement.line, "device " + name + " appears twice in " + block.name);

      Card card = read_card(statement, file_);
      char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
      const Block* child = nullptr;
      if (kind == 'x') {
        auto found = index_.by_name.find(fold(card.model.text));
        if (found != index_.by_name.end()) child = &index_.blocks[found->second];
      }

      if ((kind == 'm' || kind == 'x') && is_mos_model(card.model.text))
        add_transistor(card, prefix, nets, multiplier);
      else if (child)
        add_instance(card, *child, prefix, nets, multiplier);
      else if (kind == 'x')
        throw Refusal(file_, card.line,
                      name + ": model " + card.model.text + " is neither " + kNmos + ", " + kPmos +
                          " nor a subcircuit of this file");
      else
        throw Refusal(file_, card.line,
                      "device " + name + " (model " + card.model.text + ") is not an " + kNmos +
                          " or " + kPmos + " transistor");
    }
    stack_.pop_back();
  }

 private:
  std::string resolve(const Token& node, const std::string& prefix,
                      std::map<std::string, std::string>& nets) {
    std::string key = fold(node.text);
    if (key == "0") return "0";
    auto found = nets.find(key);
    if (found != nets.end()) return found->second;
    std::string net = prefix + node.text;
    nets.emplace(key, net);
    return net;
  }

  void add_transistor(const Card& card, const std::string& prefix,
                      std::map<std::string, std::string>& nets, double multiplier) {
    std::string model = fold(card.model.text);
    if (card.nodes.size() != 4)
      throw Error(file_, card.line,
                  card.name + " has " + std::to_string(card.nodes.size()) + " nodes, " + model +
                      " needs 4 (drain gate source bulk)");

    Device device;
    device.name = prefix + card.name;
    device.polarity = model == kNmos ? Polarity::N : Polarity::P;
    device.model = model;
    device.drain = resolve(card.nodes[0], prefix, nets);
    device.gate = resolve(card.nodes[1], prefix, nets);
    device.source = resolve(card.nodes[2], prefix, nets);
    device.bulk = resolve(card.nodes[3], prefix, nets);
    device.w = positive_parameter(card, "w", file_, true, 0);
    device.l = positive_parameter(card, "l", file_, true, 0);
    device.m = positive_parameter(card, "m", file_, false, 1) * multiplier;

    double fingers = positive_parameter(card, "ng", file_, false, 1);
    if (fingers != std::floor(fingers) || fingers > 1e6)
      throw Error(file_, card.line, card.name + ": ng must be a whole number");
    device.ng = static_cast<int>(fingers);

    device.file = file_;
    device.line = card.line;
    devices_.push_back(device);
  }

  void add_instance(const Card& card, const Block& child, const std::string& prefix,
                    std::map<std::string, std::string>& nets, double multiplier) {
    if (std::find(stack_.begin(), stack_.end(), &child) != stack_.end()) {
      std::string path;
      for (const Block* block : stack_) path += block->name + " -> ";
      throw Error(file_, card.line, "subcircuit cycle " + path + child.name);
    }
    if (static_cast<int>(stack_.size()) > kMaxDepth)
      throw Error(file_, card.line,
                  "hierarchy under " + stack_.front()->name + " is deeper than " +
                      std::to_string(kMaxDepth) + " levels");

    for (const auto& parameter : card.parameters)
      if (parameter.first != "m")
        throw Error(file_, card.line,
                    card.name + ": parameter " + parameter.first +
                        " on a subcircuit instance is not supported");

    std::vector<std::string> ports = block_ports(child, file_);
    if (card.nodes.size() != ports.size())
      throw Error(file_, card.line,
                  card.name + " connects " + std::to_string(card.nodes.size()) + " nodes, " +
                      child.name + " has " + std::to_string(ports.size()) + " ports");

    std::map<std::string, std::string> child_nets;
    for (std::size_t i = 0; i < ports.size(); ++i)
      child_nets[fold(ports[i])] = resolve(card.nodes[i], prefix, nets);
    double instances = positive_parameter(card, "m", file_, false, 1);
    expand(child, prefix + card.name + "/", child_nets, multiplier * instances);
  }

  const Index& index_;
  const std::string& file_;
  std::vector<Device>& devices_;
  std::vector<const Block*> stack_;
};

}  // namespace

// VALUES

double parse_value(const std::string& token) {
  auto garbage = [&]() { return Error("unparsable value '" + token + "'"); };

  std::size_t i = 0;
  std::string mantissa;
  if (i < token.size() && (token[i] == '+' || token[i] == '-')) {
    if (token[i] == '-') mantissa += '-';
    ++i;
  }
  int digits = 0;
  while (i < token.size() && std::isdigit(static_cast<unsigned char>(token[i]))) {
    mantissa += token[i++];
    ++digits;
  }
  if (i < token.size() && token[i] == '.') {
    mantissa += token[i++];
    while (i < token.size() && std::isdigit(static_cast<unsigned char>(token[i]))) {
      mantissa += token[i++];
      ++digits;
    }
  }
  if (digits == 0) throw garbage();

  long exponent = 0;
  if (i < token.size() && (token[i] == 'e' || token[i] == 'E')) {
    std::size_t start = ++i;
    if (i < token.size() && (token[i] == '+' || token[i] == '-')) ++i;
    std::size_t first_digit = i;
    while (i < token.size() && std::isdigit(static_cast<unsigned char>(token[i]))) ++i;
    if (i == first_digit || i - first_digit > 6) throw garbage();
    std::string text = token.substr(start, i - start);
    if (text[0] == '+') text.erase(0, 1);
    exponent = std::stol(text);
  }

  static const std::map<std::string, int> scales = {
      {"", 0}, {"t", 12}, {"g", 9}, {"meg", 6}, {"k", 3},
      {"m", -3}, {"u", -6}, {"n", -9}, {"p", -12}, {"f", -15}};
  auto scale = scales.find(fold(token.substr(i)));
  if (scale == scales.end()) throw garbage();
  exponent += scale->second;

  // One decimal conversion with the scale folded into the exponent, so 640.00n
  // reads as the same double as 640e-9.
  std::string decimal = mantissa + "e" + std::to_string(exponent);
  double value = 0;
  auto result = std::from_chars(decimal.data(), decimal.data() + decimal.size(), value);
  if (result.ec != std::errc() || result.ptr != decimal.data() + decimal.size() ||
      !std::isfinite(value))
    throw garbage();
  return value;
}

// READER

Format detect_format(const std::string& text, const std::string& file_label) {
  return detect(text, split_statements(text, file_label), file_label);
}

Cell parse_cell(const std::string& text, const std::string& file_label,
                const std::string& cell_name) {
  std::vector<Statement> statements = split_statements(text, file_label);
  Format format = detect(text, statements, file_label);
  Index index = build_index(statements, file_label);

  auto found = index.by_name.find(fold(cell_name));
  if (found == index.by_name.end()) {
    std::vector<std::string> names;
    for (const auto& block : index.blocks) names.push_back(block.name);
    throw Error(file_label, "cell " + cell_name + " is not in the file" + nearest_text(cell_name, names));
  }
  const Block& block = index.blocks[found->second];

  Cell cell;
  cell.name = block.name;
  cell.ports = block_ports(block, file_label);
  cell.format = format;
  cell.file = file_label;
  cell.line = block.line;

  std::map<std::string, std::string> nets;
  for (const auto& port : cell.ports) nets[fold(port)] = port;
  Flattener(index, file_label, cell.devices).expand(block, "", nets, 1);
  return cell;
}

Cell read_cell(const std::string& path, const std::string& cell_name) {
  return parse_cell(read_text(path), path, cell_name);
}

std::vector<std::string> list_cells(const std::string& path) {
  std::string text = read_text(path);
  Index index = build_index(split_statements(text, path), path);
  if (index.blocks.empty()) throw Error(path, "no .subckt in the file");
  std::vector<std::string> names;
  for (const auto& block : index.blocks) names.push_back(block.name);
  return names;
}

std::vector<std::string> nearest_names(const std::string& name, const std::vector<std::string>& names,
                                       std::size_t count) {
  std::vector<std::pair<std::size_t, std::string>> ranked;
  for (const auto& candidate : names) ranked.emplace_back(edit_distance(name, candidate), candidate);
  std::sort(ranked.begin(), ranked.end());
  std::vector<std::string> nearest;
  for (std::size_t k = 0; k < ranked.size() && k < count; ++k) nearest.push_back(ranked[k].second);
  return nearest;
}

void check_cells(const std::string& path, const std::vector<std::string>& cell_names) {
  std::vector<std::string> names = list_cells(path);
  std::set<std::string> known;
  for (const auto& name : names) known.insert(fold(name));
  std::vector<std::string> missing;
  for (const auto& cell_name : cell_names) {
    if (!known.count(fold(cell_name)) && std::find(missing.begin(), missing.end(), cell_name) == missing.end())
      missing.push_back(cell_name);
  }
  if (missing.size() == 1)
    throw Error(path, "cell " + missing.front() + " is not in the file" + nearest_text(missing.front(), names));
  if (!missing.empty()) {
    std::string message = std::to_string(missing.size()) + " cells are not in the file:";
    for (const auto& cell_name : missing) message += "\n  " + cell_name + nearest_text(cell_name, names);
    throw Error(path, message);
  }
}

// PORTS

std::map<std::string, Direction> port_directions(const Cell& cell) {
  std::map<std::string, Direction> directions;
  std::set<std::string> seen;
  bool supply = false;
  bool ground = false;

  for (const auto& port : cell.ports) {
    std::string key = fold(port);
    if (!seen.insert(key).second)
      throw Error(cell.file, cell.line, "port " + port + " appears twice in " + cell.name);

    if (key == "vdd") {
      directions[port] = Direction::Supply;
      supply = true;
      continue;
    }
    if (key == "vss") {
      directions[port] = Direction::Ground;
      ground = true;
      continue;
    }

    bool channel = false;
    bool gate = false;
    bool bulk = false;
    for (const auto& device : cell.devices) {
      channel = channel || fold(device.drain) == key || fold(device.source) == key;
      gate = gate || fold(device.gate) == key;
      bulk = bulk || fold(device.bulk) == key;
    }
    if (channel)
      directions[port] = Direction::Output;
    else if (gate)
      directions[port] = Direction::Input;
    else if (bulk)
      throw Error(cell.file, cell.line,
                  "port " + port + " of " + cell.name + " reaches only transistor bulks");
    else
      directions[port] = Direction::Unused;
  }

  if (!supply) throw Error(cell.file, cell.line, "cell " + cell.name + " has no VDD port");
  if (!ground) throw Error(cell.file, cell.line, "cell " + cell.name + " has no VSS port");
  return directions;
}

std::string default_netlist_path() {
  return pdk_root() + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
}

const char* to_string(Direction direction) {
  switch (direction) {
    case Direction::Input: return "input";
    case Direction::Output: return "output";
    case Direction::Supply: return "supply";
    case Direction::Ground: return "ground";
    case Direction::Unused: return "unused";
  }
  return "?";
}

const char* to_string(Format format) { return format == Format::Cdl ? "CDL" : "SPICE"; }

}  // namespace probearc::netlist
