#include "vmin/judgements.hpp"

#include <cmath>
#include <filesystem>
#include <fstream>
#include <thread>

#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/text.hpp"

namespace probearc::vmin {

namespace fs = std::filesystem;
using nlohmann::json;

void write_atomic(const std::string& path, const std::string& text) {
  fs::create_directories(fs::path(path).parent_path());
  std::string temporary = path + ".part" + std::to_string(std::hash<std::thread::id>()(std::this_thread::get_id()));
  {
    std::ofstream out(temporary);
    out << text;
    if (!out) throw Error("cannot write " + temporary);
  }
  fs::rename(temporary, path);
}

Judgements::Judgements(const spice::Runner& runner, spice::Deck deck, const CellPlan& plan, bool cache, int worker)
    : runner_(runner), deck_(std::move(deck)), plan_(plan), worker_(worker) {
  for (const auto& probe : plan_.probes) several_outputs_ = several_outputs_ || probe.output != plan_.probes.front().output;
  std::string folder = runner_.prepare_folder(worker_);
  key_ = spice::cache_key(runner_.setup(), deck_, runner_.spiceinit_text(), folder);
  if (!cache || runner_.setup().cache_dir.empty()) return;
  record_ = (fs::path(runner_.setup().cache_dir) / "vmin" / key_.substr(0, 2) / (key_ + ".json")).string();
  load();
}

spice::Session& Judgements::session() {
  if (!session_) session_ = std::make_unique<spice::Session>(runner_, deck_, worker_);
  return *session_;
}

double Judgements::value(double vdd, std::size_t probe) {
  const Probe& p = plan_.probes.at(probe);
  std::string name = spice::deck_number(vdd) + " " + std::to_string(static_cast<int>(p.role)) + " " + std::to_string(p.vector);
  // The output enters the key where the plan reads more than one
  if (several_outputs_) name += " " + p.output;
  ++queries_;
  auto found = readings_.find(name);
  if (found != readings_.end()) return found->second;
  double reading = parse_reply(session().ask(query_commands(plan_, probe, vdd)), plan_, probe, vdd);
  ++run_;
  changed_ = true;
  readings_.emplace(name, reading);
  return reading;
}

Values Judgements::at(double vdd) {
  return [this, vdd](std::size_t probe) { return value(vdd, probe); };
}

std::map<std::string, double> Judgements::named(const std::string& key, const std::string& commands, const std::string& tag,
                                                const std::vector<std::string>& names) {
  std::map<std::string, double> values;
  bool cached = true;
  for (const auto& name : names) {
    auto found = readings_.find(key + " " + name);
    if (found == readings_.end()) {
      cached = false;
      break;
    }
    values[name] = found->second;
  }
  if (cached) return values;

  values.clear();
  std::string reply = session().ask(commands);
  ++run_;
  for (const auto& raw : split_lines(reply)) {
    auto words = split_words(raw);
    if (words.size() < 2 || words[0] != "probearc" || words[1] != tag) continue;
    if (words.size() != 5 || words[3] != "=") throw Error(plan_.cell + ": garbled line '" + raw + "' in the reply to " + key);
    char* end = nullptr;
    double value = std::strtod(words[4].c_str(), &end);
    if (end != words[4].c_str() + words[4].size() || !std::isfinite(value))
      throw Error(plan_.cell + ": value '" + words[4] + "' of " + words[2] + " is not a finite number in " + key);
    if (!values.emplace(words[2], value).second) throw Error(plan_.cell + ": " + words[2] + " is read twice in " + key);
  }
  for (const auto& name : names) {
    if (!values.count(name)) throw Error(plan_.cell + ": no value of " + name + " in the reply to " + key);
    readings_[key + " " + name] = values[name];
  }
  changed_ = true;
  return values;
}

void Judgements::save() {
  if (record_.empty() || !changed_) return;
  write_atomic(record_, json{{"key", key_}, {"readings", readings_}}.dump() + "\n");
  changed_ = false;
}

// A record that is unreadable, for another key or with a value that is not a
// finite number is ignored
void Judgements::load() {
  std::ifstream in(record_);
  if (!in) return;
  json record = json::parse(in, nullptr, false);
  if (record.is_discarded() || !record.is_object() || record.value("key", "") != key_) return;
  std::map<std::string, double> loaded;
  try {
    for (const auto& [name, entry] : record.at("readings").items()) {
      if (!entry.is_number()) return;
      double reading = entry.get<double>();
      if (!std::isfinite(reading)) return;
      loaded.emplace(name, reading);
    }
  } catch (const json::exception&) {
    return;
  }
  readings_ = std::move(loaded);
}

bool arc_passes(const CellPlan& plan, const ArcPlan& arc, double vdd, Judgements& judgements) {
  Values values = judgements.at(vdd);
  for (std::size_t index : arc.checks) {
    if (!judge_check(plan.checks[index], vdd, values).pass) return false;
  }
  return true;
}

}  // namespace probearc::vmin
