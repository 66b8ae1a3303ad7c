#include <set>
#include <sstream>

#include "common/error.hpp"
#include "spice/detail.hpp"
#include "spice/spice.hpp"

namespace probearc::spice {

std::string render(const std::string& template_text,
                   const std::map<std::string, std::string>& fields,
                   const std::string& template_label) {
  for (const auto& [name, value] : fields) {
    if (!detail::is_word(name))
      throw Error(template_label + ": field name '" + name + "' is not [A-Za-z0-9_]+");
  }

  std::string output;
  output.reserve(template_text.size());
  std::set<std::string> used;
  int line = 1;
  size_t position = 0;

  while (position < template_text.size()) {
    size_t open = template_text.find("{{", position);
    size_t stop = open == std::string::npos ? template_text.size() : open;
    for (size_t i = position; i < stop; ++i) {
      if (template_text[i] == '\n') ++line;
    }
    output.append(template_text, position, stop - position);
    if (open == std::string::npos) break;

    size_t close = template_text.find("}}", open + 2);
    size_t newline = template_text.find('\n', open);
    if (close == std::string::npos || (newline != std::string::npos && newline < close))
      throw Error(template_label, line, "field opened with {{ is not closed on its line");
    std::string name = template_text.substr(open + 2, close - open - 2);
    if (!detail::is_word(name))
      throw Error(template_label, line, "field name '" + name + "' is not [A-Za-z0-9_]+");

    auto field = fields.find(name);
    if (field == fields.end())
      throw Error(template_label, line, "field {{" + name + "}} is not filled");
    output += field->second;
    used.insert(name);
    position = close + 2;
  }

  for (const auto& [name, value] : fields) {
    if (!used.count(name))
      throw Error(template_label + ": field '" + name + "' is given but the template does not use it");
  }
  return output;
}

std::string read_template(const std::string& path) {
  std::string text = detail::read_file(path);
  if (text.find_first_not_of(" \t\r\n") == std::string::npos)
    throw Error(path, 1, "template is empty");
  return text;
}

std::string deck_number(double value) {
  std::ostringstream out;
  out.precision(9);
  out << value;
  return out.str();
}

}  // namespace probearc::spice
