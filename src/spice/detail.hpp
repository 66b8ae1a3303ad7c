#pragma once

#include <map>
#include <optional>
#include <string>
#include <vector>

#include "spice/spice.hpp"

namespace probearc::spice::detail {

// FILES
std::string read_file(const std::string& path);                // throws when unreadable
std::optional<std::string> try_read_file(const std::string& path);
void write_file_atomic(const std::string& path, const std::string& text);

// KIT PATHS
std::string pdk_root(const Setup& setup);
std::string kit_spiceinit_path(const Setup& setup);
std::string kit_models_folder(const Setup& setup);
std::string stdcell_spice_folder(const Setup& setup);

// NAMES
bool is_word(const std::string& text);                         // [A-Za-z0-9_]+
bool is_deck_name(const std::string& text);                    // [A-Za-z0-9_.-]+
void check_points(const std::vector<Point>& points, const std::string& label);

// Empty when the values satisfy the point, else the first reason.
std::string check_values(const Point& point, const std::map<std::string, double>& values);

// PROCESSES
std::string find_executable(const std::string& name);          // throws when not found
int run_process(const std::string& executable, const std::vector<std::string>& arguments,
                const std::string& directory, const std::map<std::string, std::string>& environment,
                const std::string& output_path);
std::string ngspice_version(const std::string& executable);

// CACHE RECORDS
std::string record_path(const std::string& cache_dir, const std::string& key);
std::optional<std::vector<PointResult>> load_record(const std::string& path, const std::string& key,
                                                    const Deck& deck);
void store_record(const std::string& path, const std::string& key, const Deck& deck,
                  const std::vector<PointResult>& points);

}  // namespace probearc::spice::detail
