#include <algorithm>
#include <atomic>
#include <exception>
#include <filesystem>
#include <mutex>
#include <set>
#include <thread>

#include "common/error.hpp"
#include "spice/detail.hpp"
#include "spice/spice.hpp"

namespace probearc::spice {

namespace fs = std::filesystem;

namespace {

void check_deck(const Deck& deck) {
  if (!detail::is_deck_name(deck.name)) throw Error("deck name '" + deck.name + "' is not [A-Za-z0-9_.-]+");

  // ngspice would read a leading dash as an option.
  if (deck.name[0] == '-') throw Error("deck name '" + deck.name + "' starts with a dash");
  if (deck.points.empty()) throw Error("deck " + deck.name + " has no points");
  detail::check_points(deck.points, "deck " + deck.name);
}

}  // namespace

Runner::Runner(Setup setup) : setup_(std::move(setup)) {
  if (setup_.workers < 1) throw Error("workers must be at least 1, got " + std::to_string(setup_.workers));
  if (setup_.run_root.empty()) throw Error("no run folder given");
  setup_.pdk_root = detail::pdk_root(setup_);
  setup_.run_root = fs::absolute(setup_.run_root).string();
  if (!setup_.cache_dir.empty()) setup_.cache_dir = fs::absolute(setup_.cache_dir).string();
  executable_ = detail::find_executable(setup_.ngspice);

  // RUN FOLDER .SPICEINIT
  spiceinit_ = detail::read_file(detail::kit_spiceinit_path(setup_));
  if (!spiceinit_.empty() && spiceinit_.back() != '\n') spiceinit_ += '\n';
  for (const auto& line : setup_.spiceinit_extra) {
    if (line.find('\n') != std::string::npos) throw Error("spiceinit line '" + line + "' holds a line break");
    spiceinit_ += line + "\n";
  }
  for (const auto& [name, text] : setup_.folder_files) {
    if (!detail::is_deck_name(name) || name[0] == '.' || name[0] == '-')
      throw Error("run folder file name '" + name + "' is not [A-Za-z0-9_.-]+ or starts with a dot or dash");
  }
}

const Setup& Runner::setup() const { return setup_; }

std::string Runner::spiceinit_text() const { return spiceinit_; }

std::string Runner::prepare_folder(int worker) const {
  fs::path folder = fs::path(setup_.run_root) / ("worker" + std::to_string(worker));
  fs::create_directories(folder);
  detail::write_file_atomic((folder / ".spiceinit").string(), spiceinit_);
  for (const auto& [name, text] : setup_.folder_files) {
    auto present = detail::try_read_file((folder / name).string());
    if (!present || *present != text) detail::write_file_atomic((folder / name).string(), text);
  }
  return folder.string();
}

DeckResult Runner::run(const Deck& deck, int worker) {
  check_deck(deck);
  if (worker < 0 || worker >= setup_.workers)
    throw Error("worker " + std::to_string(worker) + " is outside 0 to " + std::to_string(setup_.workers - 1));

  fs::path folder = prepare_folder(worker);

  DeckResult result;
  result.name = deck.name;

  // CACHE LOOKUP
  std::string key, record;
  if (!setup_.cache_dir.empty()) {
    key = cache_key(setup_, deck, spiceinit_, folder.string());
    record = detail::record_path(setup_.cache_dir, key);
    if (auto cached = detail::load_record(record, key, deck)) {
      result.from_cache = true;
      result.points = std::move(*cached);
      return result;
    }
  }

  // SESSION
  std::string deck_file = deck.name + ".sp";
  std::string log_file = deck.name + ".log";
  result.deck_path = (folder / deck_file).string();
  result.log_path = (folder / log_file).string();
  std::string console_path = (folder / (deck.name + ".out")).string();
  detail::write_file_atomic(result.deck_path, deck.text);
  std::error_code code;
  fs::remove(result.log_path, code);

  int status = detail::run_process(executable_, {"-b", "-o", log_file, deck_file}, folder.string(),
                                   {{"PDK", setup_.pdk}, {"PDK_ROOT", setup_.pdk_root}}, console_path);

  // CHECK
  std::string log_text = detail::try_read_file(result.log_path).value_or("");
  result.points = parse_log(log_text, deck.points, result.deck_path, result.log_path).points;
  if (status != 0) {
    std::string reason = "ngspice exited with status " + std::to_string(status) + " (console in " + console_path + ")";
    for (auto& point : result.points) {
      point.values.clear();
      if (point.ok) {
        point.error = "point " + point.tag + " failed in deck " + result.deck_path + " (log " + result.log_path +
                      "): " + reason;
      } else {
        point.error += "; " + reason;
      }
      point.ok = false;
    }
  }

  bool all_ok = true;
  for (const auto& point : result.points) all_ok = all_ok && point.ok;
  if (all_ok && !record.empty()) detail::store_record(record, key, deck, result.points);
  return result;
}

std::vector<DeckResult> Runner::run_all(const std::vector<Deck>& decks) {
  std::set<std::string> names;
  for (const auto& deck : decks) {
    check_deck(deck);
    if (!names.insert(deck.name).second) throw Error("deck name " + deck.name + " is repeated");
  }

  // WORKER POOL
  std::vector<DeckResult> results(decks.size());
  std::atomic<size_t> next{0};
  std::atomic<bool> stop{false};
  std::exception_ptr failure;
  std::mutex failure_guard;

  auto work = [&](int worker) {
    while (!stop) {
      size_t index = next++;
      if (index >= decks.size()) return;
      try {
        results[index] = run(decks[index], worker);
      } catch (...) {
        std::lock_guard<std::mutex> lock(failure_guard);
        if (!failure) failure = std::current_exception();
        stop = true;
      }
    }
  };

  int count = static_cast<int>(std::min<size_t>(setup_.workers, decks.size()));
  std::vector<std::thread> threads;
  for (int worker = 0; worker < count; ++worker) threads.emplace_back(work, worker);
  for (auto& thread : threads) thread.join();
  if (failure) std::rethrow_exception(failure);
  return results;
}

}  // namespace probearc::spice
