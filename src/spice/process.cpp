#include <cerrno>
#include <cstdlib>
#include <fcntl.h>
#include <filesystem>
#include <mutex>
#include <sys/stat.h>
#include <sys/wait.h>
#include <unistd.h>

#include "common/error.hpp"
#include "spice/detail.hpp"

extern char** environ;

namespace probearc::spice::detail {

namespace fs = std::filesystem;

namespace {

bool is_executable_file(const std::string& path) {
  struct stat info;
  return ::stat(path.c_str(), &info) == 0 && S_ISREG(info.st_mode) && ::access(path.c_str(), X_OK) == 0;
}

std::vector<char*> pointers(std::vector<std::string>& strings) {
  std::vector<char*> list;
  for (auto& text : strings) list.push_back(text.data());
  list.push_back(nullptr);
  return list;
}

// Only async-signal-safe calls run between fork and exec, because other
// workers may hold the allocator lock at the moment of the fork.
[[noreturn]] void exec_child(const char* directory, int output, char* const* argv, char* const* envp) {
  if (directory && ::chdir(directory) != 0) ::_exit(126);
  int null_input = ::open("/dev/null", O_RDONLY);
  if (null_input < 0 || ::dup2(null_input, 0) < 0) ::_exit(126);
  if (::dup2(output, 1) < 0 || ::dup2(output, 2) < 0) ::_exit(126);
  ::close_range(3, ~0U, 0);
  ::execve(argv[0], argv, envp);
  ::_exit(127);
}

int wait_for(pid_t child) {
  int status = 0;
  while (::waitpid(child, &status, 0) < 0) {
    if (errno != EINTR) throw Error("waitpid failed for process " + std::to_string(child));
  }
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  if (WIFSIGNALED(status)) return 128 + WTERMSIG(status);
  return 255;
}

}  // namespace

std::string find_executable(const std::string& name) {
  if (name.empty()) throw Error("no ngspice executable given");
  if (name.find('/') != std::string::npos) {
    std::string path = fs::absolute(name).string();
    if (!is_executable_file(path)) throw Error(name + ": not an executable file");
    return path;
  }
  const char* search = std::getenv("PATH");
  std::string folders = search ? search : "/usr/local/bin:/usr/bin:/bin";
  size_t start = 0;
  while (start <= folders.size()) {
    size_t stop = folders.find(':', start);
    if (stop == std::string::npos) stop = folders.size();
    std::string folder = folders.substr(start, stop - start);
    std::string path = (folder.empty() ? std::string(".") : folder) + "/" + name;
    if (is_executable_file(path)) return fs::absolute(path).string();
    start = stop + 1;
  }
  throw Error(name + ": not found on PATH");
}

int run_process(const std::string& executable, const std::vector<std::string>& arguments,
                const std::string& directory, const std::map<std::string, std::string>& environment,
                const std::string& output_path) {
  // ARGUMENTS AND ENVIRONMENT
  std::vector<std::string> argument_text{executable};
  argument_text.insert(argument_text.end(), arguments.begin(), arguments.end());
  std::vector<std::string> environment_text;
  for (char** entry = environ; entry && *entry; ++entry) {
    std::string text(*entry);
    std::string key = text.substr(0, text.find('='));
    if (!environment.count(key)) environment_text.push_back(text);
  }
  for (const auto& [key, value] : environment) environment_text.push_back(key + "=" + value);
  auto argv = pointers(argument_text);
  auto envp = pointers(environment_text);

  int output = ::open(output_path.c_str(), O_WRONLY | O_CREAT | O_TRUNC | O_CLOEXEC, 0644);
  if (output < 0) throw Error(output_path + ": cannot be opened for the process output");

  pid_t child = ::fork();
  if (child < 0) {
    ::close(output);
    throw Error("fork failed for " + executable);
  }
  if (child == 0) exec_child(directory.empty() ? nullptr : directory.c_str(), output, argv.data(), envp.data());
  ::close(output);
  return wait_for(child);
}

std::string ngspice_version(const std::string& executable) {
  static std::mutex guard;
  static std::map<std::string, std::string> known;
  std::lock_guard<std::mutex> lock(guard);
  auto found = known.find(executable);
  if (found != known.end()) return found->second;

  std::string output_path = (fs::temp_directory_path() /
                             ("probearc_ngspice_version_" + std::to_string(::getpid()) + ".txt"))
                                .string();
  int status = run_process(executable, {"--version"}, "", {}, output_path);
  auto text = try_read_file(output_path);
  std::error_code code;
  fs::remove(output_path, code);
  if (status != 0 || !text || text->find("ngspice") == std::string::npos)
    throw Error(executable + " --version failed (status " + std::to_string(status) + ")");
  known[executable] = *text;
  return *text;
}

}  // namespace probearc::spice::detail
