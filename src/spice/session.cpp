#include <cerrno>
#include <chrono>
#include <csignal>
#include <fcntl.h>
#include <filesystem>
#include <fstream>
#include <poll.h>
#include <sys/wait.h>
#include <unistd.h>

#include "common/error.hpp"
#include "spice/detail.hpp"
#include "spice/spice.hpp"

extern char** environ;

namespace probearc::spice {

namespace fs = std::filesystem;

namespace {

std::vector<char*> pointers(std::vector<std::string>& strings) {
  std::vector<char*> list;
  for (auto& text : strings) list.push_back(text.data());
  list.push_back(nullptr);
  return list;
}

void append(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::app);
  out << text;
}

}  // namespace

Session::Session(const Runner& runner, const Deck& deck, int worker, int reply_seconds) : reply_seconds_(reply_seconds) {
  if (!detail::is_deck_name(deck.name) || deck.name[0] == '-') throw Error("deck name '" + deck.name + "' is not [A-Za-z0-9_.-]+");
  if (worker < 0 || worker >= runner.setup().workers)
    throw Error("worker " + std::to_string(worker) + " is outside 0 to " + std::to_string(runner.setup().workers - 1));
  fs::path folder = runner.prepare_folder(worker);
  deck_path_ = (folder / (deck.name + ".sp")).string();
  log_path_ = (folder / (deck.name + ".log")).string();
  detail::write_file_atomic(deck_path_, deck.text);
  detail::write_file_atomic(log_path_, "");

  // ARGUMENTS AND ENVIRONMENT
  std::vector<std::string> arguments{runner.executable(), "-p", deck.name + ".sp"};
  std::vector<std::string> environment;
  for (char** entry = environ; entry && *entry; ++entry) {
    std::string text(*entry);
    std::string key = text.substr(0, text.find('='));
    if (key != "PDK" && key != "PDK_ROOT") environment.push_back(text);
  }
  environment.push_back("PDK=" + runner.setup().pdk);
  environment.push_back("PDK_ROOT=" + runner.setup().pdk_root);
  auto argv = pointers(arguments);
  auto envp = pointers(environment);
  std::string directory = folder.string();

  int to_child[2], from_child[2];
  if (::pipe2(to_child, O_CLOEXEC) != 0) throw Error("pipe failed for " + deck_path_);
  if (::pipe2(from_child, O_CLOEXEC) != 0) {
    ::close(to_child[0]);
    ::close(to_child[1]);
    throw Error("pipe failed for " + deck_path_);
  }

  // Only async-signal-safe calls run between fork and exec
  pid_t child = ::fork();
  if (child < 0) throw Error("fork failed for " + deck_path_);
  if (child == 0) {
    if (::chdir(directory.c_str()) != 0) ::_exit(126);
    if (::dup2(to_child[0], 0) < 0 || ::dup2(from_child[1], 1) < 0 || ::dup2(from_child[1], 2) < 0) ::_exit(126);
    ::close_range(3, ~0U, 0);
    ::execve(argv[0], argv.data(), envp.data());
    ::_exit(127);
  }
  ::close(to_child[0]);
  ::close(from_child[1]);
  child_ = child;
  input_ = to_child[1];
  output_ = from_child[0];

  // A deck that does not load shows its errors before the first reply
  std::string loaded = ask("");
  std::string errors = error_lines(loaded);
  if (!errors.empty()) {
    stop();
    throw Error("deck " + deck_path_ + " did not load (log " + log_path_ + "): " + errors);
  }
}

Session::~Session() {
  try {
    stop();
  } catch (...) {
  }
}

void Session::stop() {
  if (child_ < 0) return;
  if (input_ >= 0) {
    const char quit[] = "quit\n";
    [[maybe_unused]] auto written = ::write(input_, quit, sizeof quit - 1);
    ::close(input_);
    input_ = -1;
  }
  // Drain and reap, killing a session that does not quit
  auto deadline = std::chrono::steady_clock::now() + std::chrono::seconds(10);
  int status = 0;
  while (::waitpid(child_, &status, WNOHANG) == 0) {
    char buffer[4096];
    pollfd wait{output_, POLLIN, 0};
    if (::poll(&wait, 1, 100) > 0) {
      ssize_t count = ::read(output_, buffer, sizeof buffer);
      if (count > 0) append(log_path_, std::string(buffer, count));
    }
    if (std::chrono::steady_clock::now() > deadline) {
      ::kill(child_, SIGKILL);
      ::waitpid(child_, &status, 0);
      break;
    }
  }
  if (output_ >= 0) ::close(output_);
  output_ = -1;
  child_ = -1;
}

std::string Session::ask(const std::string& commands) {
  if (child_ < 0) throw Error("session of " + deck_path_ + " has stopped");
  std::string marker = "probearc-reply-" + std::to_string(++asked_);
  std::string text = commands;
  if (!text.empty() && text.back() != '\n') text += '\n';
  text += "echo " + marker + "\n";
  size_t sent = 0;
  while (sent < text.size()) {
    ssize_t count = ::write(input_, text.data() + sent, text.size() - sent);
    if (count < 0 && errno == EINTR) continue;
    if (count <= 0) {
      stop();
      throw Error("ngspice of " + deck_path_ + " stopped reading commands (log " + log_path_ + ")");
    }
    sent += static_cast<size_t>(count);
  }
  std::string reply = read_until(marker);
  append(log_path_, reply);
  std::string errors = error_lines(reply);
  if (!errors.empty()) throw Error("ngspice of " + deck_path_ + " reported (log " + log_path_ + "): " + errors);
  return reply;
}

std::string Session::read_until(const std::string& marker) {
  auto deadline = std::chrono::steady_clock::now() + std::chrono::seconds(reply_seconds_);
  std::string line_marker = "\n" + marker + "\n";
  while (true) {
    size_t found = ("\n" + pending_).find(line_marker);
    if (found != std::string::npos) {
      // `found` indexes the string with the extra leading newline
      size_t end = found + line_marker.size() - 1;
      std::string reply = pending_.substr(0, end);
      pending_.erase(0, end);
      return reply;
    }
    auto left = std::chrono::duration_cast<std::chrono::milliseconds>(deadline - std::chrono::steady_clock::now()).count();
    if (left <= 0) {
      append(log_path_, pending_);
      stop();
      throw Error("ngspice of " + deck_path_ + " gave no reply within " + std::to_string(reply_seconds_) + " s (log " +
                  log_path_ + ")");
    }
    pollfd wait{output_, POLLIN, 0};
    int ready = ::poll(&wait, 1, static_cast<int>(std::min<long long>(left, 1000)));
    if (ready < 0 && errno == EINTR) continue;
    if (ready <= 0) continue;
    char buffer[65536];
    ssize_t count = ::read(output_, buffer, sizeof buffer);
    if (count < 0 && errno == EINTR) continue;
    if (count <= 0) {
      append(log_path_, pending_);
      pending_.clear();
      stop();
      throw Error("ngspice of " + deck_path_ + " exited before its reply (log " + log_path_ + ")");
    }
    pending_.append(buffer, static_cast<size_t>(count));
  }
}

}  // namespace probearc::spice
