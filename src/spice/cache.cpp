#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <memory>
#include <set>
#include <sstream>

#include <nlohmann/json.hpp>
#include <openssl/evp.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/detail.hpp"
#include "spice/spice.hpp"

namespace probearc::spice {

namespace fs = std::filesystem;
using nlohmann::json;

namespace {

// HASH
// Every part goes in with its label and length, so two splits of the same
// bytes never give the same key.
class Hasher {
 public:
  Hasher() : context_(EVP_MD_CTX_new(), EVP_MD_CTX_free) {
    if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
      throw Error("SHA-256 cannot be started in OpenSSL");
  }

  void add(const std::string& label, const std::string& bytes) {
    update(label);
    std::uint64_t size = bytes.size();
    unsigned char length[8];
    for (int i = 0; i < 8; ++i) length[i] = static_cast<unsigned char>(size >> (8 * i));
    if (EVP_DigestUpdate(context_.get(), length, sizeof length) != 1) throw Error("SHA-256 update failed");
    update(bytes);
  }

  std::string hex() {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int size = 0;
    if (EVP_DigestFinal_ex(context_.get(), digest, &size) != 1) throw Error("SHA-256 cannot be finished");
    static const char digits[] = "0123456789abcdef";
    std::string text;
    for (unsigned int i = 0; i < size; ++i) {
      text += digits[digest[i] >> 4];
      text += digits[digest[i] & 15];
    }
    return text;
  }

 private:
  void update(const std::string& bytes) {
    if (EVP_DigestUpdate(context_.get(), bytes.data(), bytes.size()) != 1) throw Error("SHA-256 update failed");
  }

  std::unique_ptr<EVP_MD_CTX, decltype(&EVP_MD_CTX_free)> context_;
};

// TEXT HELPERS
std::string trim(const std::string& text) {
  size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

std::string lower(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(),
                 [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
  return text;
}

std::string unquote(std::string text) {
  if (text.size() >= 2 && (text.front() == '\'' || text.front() == '"') && text.back() == text.front())
    return text.substr(1, text.size() - 2);
  return text;
}

// $PDK_ROOT and $PDK as the .spiceinit uses them. Any other variable throws,
// because its value in the session cannot be known here.
std::string expand(const std::string& text, const Setup& setup, const std::string& label, int line) {
  std::string output;
  for (size_t i = 0; i < text.size(); ++i) {
    if (text[i] != '$') {
      output += text[i];
      continue;
    }
    bool braced = i + 1 < text.size() && text[i + 1] == '{';
    size_t start = i + (braced ? 2 : 1);
    size_t stop = start;
    while (stop < text.size() && (std::isalnum(static_cast<unsigned char>(text[stop])) || text[stop] == '_')) ++stop;
    std::string name = text.substr(start, stop - start);
    if (braced) {
      if (stop >= text.size() || text[stop] != '}') throw Error(label, line, "unclosed ${ in '" + text + "'");
      ++stop;
    }
    if (name == "PDK_ROOT") {
      output += detail::pdk_root(setup);
    } else if (name == "PDK") {
      output += setup.pdk;
    } else {
      throw Error(label, line, "variable $" + name + " in '" + text + "' cannot be resolved");
    }
    i = stop - 1;
  }
  return output;
}

// MODEL FILES
// Follows .lib FILE SECTION and .include the way ngspice does: a name is
// looked up beside the file that names it, then along the kit's sourcepath.
class ModelWalker {
 public:
  ModelWalker(const Setup& setup, Hasher& hasher)
      : setup_(setup), hasher_(hasher),
        search_{detail::kit_models_folder(setup), detail::stdcell_spice_folder(setup)} {}

  void walk(const std::string& text, const std::string& folder, const std::string& label,
            const std::string& section) {
    std::istringstream in(text);
    std::string raw;
    int number = 0;
    bool control = false;
    bool found = section.empty();
    std::string open;

    while (std::getline(in, raw)) {
      ++number;
      std::string line = trim(raw);
      if (line.empty() || line[0] == '*') continue;
      auto words = split_words(line);
      std::string directive = lower(words[0]);

      if (directive == ".control") control = true;
      if (directive == ".endc") control = false;
      if (control) continue;

      if (directive == ".endl") {
        open.clear();
        continue;
      }
      if (directive == ".lib" && words.size() == 2) {
        open = lower(words[1]);
        if (open == section) found = true;
        continue;
      }

      bool following = section.empty() ? open.empty() : open == section;
      if (!following) continue;
      if (directive == ".lib" && words.size() >= 3) {
        visit(resolve(words[1], folder, label, number), lower(words[2]));
      } else if (directive == ".include" || directive == ".inc" || directive == ".incl") {
        if (words.size() < 2) throw Error(label, number, ".include without a file name");
        visit(resolve(words[1], folder, label, number), "");
      } else if (directive == ".lib") {
        throw Error(label, number, ".lib without a file name or section");
      }
    }
    if (!found) throw Error(label + ": library section " + section + " is not defined");
  }

 private:
  std::string resolve(const std::string& word, const std::string& folder, const std::string& label, int line) {
    std::string name = expand(unquote(word), setup_, label, line);
    std::vector<fs::path> candidates;
    if (fs::path(name).is_absolute()) {
      candidates.emplace_back(name);
    } else {
      candidates.push_back(fs::path(folder) / name);
      for (const auto& path : search_) candidates.push_back(fs::path(path) / name);
    }
    for (const auto& candidate : candidates) {
      std::error_code code;
      if (fs::is_regular_file(candidate, code)) return fs::canonical(candidate).string();
    }
    throw Error(label, line, "model file " + name + " is not found beside the file or in the kit");
  }

  void visit(const std::string& path, const std::string& section) {
    if (!visited_.insert({path, section}).second) return;
    std::string text = detail::read_file(path);
    if (hashed_.insert(path).second) hasher_.add("model", text);
    walk(text, fs::path(path).parent_path().string(), path, section);
  }

  const Setup& setup_;
  Hasher& hasher_;
  std::vector<std::string> search_;
  std::set<std::pair<std::string, std::string>> visited_;
  std::set<std::string> hashed_;
};

// OSDI FILES
void add_osdi_files(Hasher& hasher, const Setup& setup, const std::string& spiceinit_text,
                    const std::string& folder) {
  std::istringstream in(spiceinit_text);
  std::string raw;
  int number = 0;
  while (std::getline(in, raw)) {
    ++number;
    std::string line = trim(raw);
    if (line.empty() || line[0] == '*') continue;
    auto words = split_words(line);
    std::string command = lower(words[0]);
    if (command != "osdi" && command != "pre_osdi") continue;
    if (words.size() < 2) throw Error(".spiceinit", number, "osdi without a file name");

    std::string name = expand(unquote(trim(line.substr(words[0].size()))), setup, ".spiceinit", number);
    fs::path path(name);
    if (path.is_relative()) path = fs::path(folder) / path;
    auto bytes = detail::try_read_file(path.string());
    if (!bytes) throw Error(".spiceinit", number, "OSDI file " + path.string() + " cannot be read");
    hasher.add("osdi", *bytes);
  }
}

}  // namespace

std::string cache_key(const Setup& setup, const Deck& deck, const std::string& spiceinit_text,
                      const std::string& deck_folder) {
  std::string folder = deck_folder.empty() ? (fs::absolute(setup.run_root) / "worker0").string() : deck_folder;
  Hasher hasher;

  hasher.add("deck", deck.text);
  hasher.add("spiceinit", spiceinit_text);
  for (const auto& path : deck.reads) hasher.add("read", detail::read_file(path));

  ModelWalker models(setup, hasher);
  models.walk(deck.text, folder, deck.name + ".sp", "");
  add_osdi_files(hasher, setup, spiceinit_text, folder);

  hasher.add("version", detail::ngspice_version(detail::find_executable(setup.ngspice)));
  return hasher.hex();
}

// RECORDS
namespace detail {

std::string record_path(const std::string& cache_dir, const std::string& key) {
  if (key.size() < 2) throw Error("cache key '" + key + "' is too short");
  return (fs::path(cache_dir) / key.substr(0, 2) / (key + ".json")).string();
}

// A record that is unreadable, garbled, for another key or that no longer
// satisfies the deck's points is a miss.
std::optional<std::vector<PointResult>> load_record(const std::string& path, const std::string& key,
                                                    const Deck& deck) {
  auto text = try_read_file(path);
  if (!text) return std::nullopt;
  json record = json::parse(*text, nullptr, false);
  if (record.is_discarded() || !record.is_object()) return std::nullopt;

  std::vector<PointResult> points;
  try {
    if (record.at("key").get<std::string>() != key) return std::nullopt;
    // The deck name is a label that holds a serial number, so two sessions
    // with equal bytes may carry two names; only the key decides.
    if (!record.at("deck").is_string()) return std::nullopt;
    const json& stored = record.at("points");
    if (!stored.is_array() || stored.size() != deck.points.size()) return std::nullopt;

    for (size_t i = 0; i < deck.points.size(); ++i) {
      const json& entry = stored[i];
      if (entry.at("tag").get<std::string>() != deck.points[i].tag) return std::nullopt;
      const json& values = entry.at("values");
      if (!values.is_object()) return std::nullopt;
      PointResult point;
      point.tag = deck.points[i].tag;
      for (const auto& [name, value] : values.items()) {
        if (!value.is_number()) return std::nullopt;
        double number = value.get<double>();
        if (!std::isfinite(number)) return std::nullopt;
        point.values[name] = number;
      }
      if (!check_values(deck.points[i], point.values).empty()) return std::nullopt;
      point.ok = true;
      points.push_back(std::move(point));
    }
  } catch (const json::exception&) {
    return std::nullopt;
  }
  return points;
}

void store_record(const std::string& path, const std::string& key, const Deck& deck,
                  const std::vector<PointResult>& points) {
  json stored = json::array();
  for (const auto& point : points) {
    if (!point.ok) throw Error("deck " + deck.name + ": a failed point is never cached");
    stored.push_back({{"tag", point.tag}, {"values", point.values}});
  }
  json record = {{"key", key}, {"deck", deck.name}, {"points", stored}};
  write_file_atomic(path, record.dump(1) + "\n");
}

}  // namespace detail
}  // namespace probearc::spice
