#include "checks/opensta.hpp"

#include <cstdlib>
#include <filesystem>

#include <sys/wait.h>

#include "common/error.hpp"
#include "common/files.hpp"
#include "common/text.hpp"

namespace probearc::checks {

std::string run_opensta(const std::string& sta, const std::string& tcl,
                        const std::vector<std::pair<std::string, std::string>>& variables, int timeout,
                        const std::string& log, std::string* command_text) {
  if (tcl.empty() || !std::filesystem::is_regular_file(tcl)) throw Error("OpenSTA script " + tcl + " is missing");
  std::string command = "env";
  for (const auto& [name, value] : variables) command += " " + name + "=" + shell_quoted(value);
  command += " timeout " + std::to_string(timeout) + " " + shell_quoted(sta) + " -no_init -no_splash -exit " +
             shell_quoted(tcl);
  if (command_text) *command_text = command;
  command += " > " + shell_quoted(log) + " 2>&1";
  const std::filesystem::path target(log);
  if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());

  const int status = std::system(command.c_str());
  if (status == -1) throw Error("OpenSTA could not be started: " + command);
  if (!WIFEXITED(status)) throw Error("OpenSTA was stopped by a signal, log " + log);
  const int code = WEXITSTATUS(status);
  if (code == 124) throw Error("OpenSTA timed out after " + std::to_string(timeout) + " s, log " + log);
  if (code == 126 || code == 127) throw Error("OpenSTA (" + sta + ") could not be run: " + command);
  const std::string text = read_text(log);
  if (code != 0) {
    const auto lines = split_lines(text);
    throw Error("OpenSTA exited with " + std::to_string(code) + ", log " + log +
                (lines.empty() ? std::string(", which is empty") : ", last line: " + lines.back()));
  }
  return text;
}

}  // namespace probearc::checks
