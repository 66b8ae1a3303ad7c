#pragma once

#include <filesystem>
#include <string>

namespace probearc {

// Throws probearc::Error naming the file when it cannot be read or written
std::string read_text(const std::string& path);
void write_text(const std::filesystem::path& path, const std::string& text);   // makes its folder

// A word for /bin/sh, in single quotes
std::string shell_quoted(const std::string& text);

}  // namespace probearc
