#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <unistd.h>

#include "common/error.hpp"
#include "common/pdk.hpp"
#include "spice/detail.hpp"

namespace probearc::spice::detail {

namespace fs = std::filesystem;

// FILES
std::optional<std::string> try_read_file(const std::string& path) {
  std::error_code code;
  if (!fs::is_regular_file(path, code)) return std::nullopt;
  std::ifstream in(path, std::ios::binary);
  if (!in) return std::nullopt;
  std::ostringstream buffer;
  buffer << in.rdbuf();
  if (in.bad()) return std::nullopt;
  return buffer.str();
}

std::string read_file(const std::string& path) {
  auto text = try_read_file(path);
  if (!text) throw Error(path + ": cannot be read");
  return *text;
}

// Readers in other workers may open the same record, so the text goes to a
// private name first and is renamed into place.
void write_file_atomic(const std::string& path, const std::string& text) {
  fs::path target(path);
  if (target.has_parent_path()) fs::create_directories(target.parent_path());
  std::ostringstream temporary_name;
  temporary_name << path << ".tmp." << ::getpid() << "." << std::hash<std::string>{}(text);
  {
    std::ofstream out(temporary_name.str(), std::ios::binary | std::ios::trunc);
    out << text;
    out.flush();
    if (!out) throw Error(temporary_name.str() + ": cannot be written");
  }
  std::error_code code;
  fs::rename(temporary_name.str(), target, code);
  if (code) {
    fs::remove(temporary_name.str(), code);
    throw Error(path + ": cannot be written");
  }
}

// KIT PATHS
std::string pdk_root(const Setup& setup) {
  if (!setup.pdk_root.empty()) return setup.pdk_root;
  return probearc::pdk_root();
}

std::string kit_spiceinit_path(const Setup& setup) {
  return pdk_root(setup) + "/" + setup.pdk + "/libs.tech/ngspice/.spiceinit";
}

std::string kit_models_folder(const Setup& setup) {
  return pdk_root(setup) + "/" + setup.pdk + "/libs.tech/ngspice/models";
}

std::string stdcell_spice_folder(const Setup& setup) {
  return pdk_root(setup) + "/" + setup.pdk + "/libs.ref/sg13g2_stdcell/spice";
}

// NAMES
namespace {
bool all_of_set(const std::string& text, const std::string& extra) {
  if (text.empty()) return false;
  for (char c : text) {
    bool alphanumeric = (c >= 'a' && c <= 'z') || (c >= 'A' && c <= 'Z') || (c >= '0' && c <= '9');
    if (!alphanumeric && extra.find(c) == std::string::npos) return false;
  }
  return true;
}
}  // namespace

bool is_word(const std::string& text) { return all_of_set(text, "_"); }
bool is_deck_name(const std::string& text) { return all_of_set(text, "_.-"); }

void check_points(const std::vector<Point>& points, const std::string& label) {
  std::set<std::string> tags;
  for (const auto& point : points) {
    if (!is_word(point.tag)) throw Error(label + ": point tag '" + point.tag + "' is not [A-Za-z0-9_]+");
    if (!tags.insert(point.tag).second) throw Error(label + ": point tag '" + point.tag + "' is repeated");
    if (!(point.tolerance >= 0.0)) throw Error(label + ": point " + point.tag + " has a negative tolerance");
    for (const auto& name : point.results) {
      if (!is_word(name)) throw Error(label + ": point " + point.tag + " result '" + name + "' is not [A-Za-z0-9_]+");
    }
    for (const auto& [name, value] : point.expected) {
      if (!is_word(name)) throw Error(label + ": point " + point.tag + " echo '" + name + "' is not [A-Za-z0-9_]+");
      if (!std::isfinite(value)) throw Error(label + ": point " + point.tag + " expects a non-finite " + name);
    }
  }
}

}  // namespace probearc::spice::detail

namespace probearc::spice {

std::string library_section(const std::string& library_path, const std::string& section) {
  std::string text = detail::read_file(library_path);
  std::istringstream in(text);
  std::string line, body;
  std::string wanted = section;
  for (auto& c : wanted) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  int number = 0, opened_at = 0;
  bool inside = false, found = false;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string directive, name, extra;
    words >> directive >> name >> extra;
    for (auto& c : directive) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    for (auto& c : name) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    if (directive == ".lib" && extra.empty() && name == wanted) {
      if (found || inside) throw Error(library_path, number, "section " + section + " is defined twice");
      inside = true;
      opened_at = number;
      continue;
    }
    if (inside && directive == ".endl") {
      if (!name.empty() && name != wanted) throw Error(library_path, number, ".endl " + name + " closes section " + section);
      inside = false;
      found = true;
      continue;
    }
    if (inside) body += line + "\n";
  }
  if (inside) throw Error(library_path, opened_at, "section " + section + " is not closed by .endl");
  if (!found) throw Error(library_path + ": no section " + section);
  return body;
}

}  // namespace probearc::spice
