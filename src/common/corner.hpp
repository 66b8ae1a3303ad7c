#pragma once

#include <string>
#include <vector>

namespace probearc {

// ONE CORNER TABLE
// Every step takes its corner from here: characterisation, the checks, device
// extraction, Vmin and Monte Carlo. A Liberty corner is a process section, a
// supply and a temperature, named as the kit names its Liberty files, except
// tt. The process corners ff, ss, fs and sf at 1.2 V and 25 C serve device
// extraction, equation (1), Vmin and Monte Carlo, and have no Liberty.
struct Corner {
  std::string name;               // tt, slow_1p08V_125C, ..., or a process corner
  std::string process;            // tt, ff, ss, fs or sf
  std::string section;            // cornerMOSlv.lib section, mos_PROCESS
  std::string mismatch_section;   // mos_PROCESS_mismatch
  double vdd = 0;                 // V
  double temperature = 0;         // C
  std::string liberty;            // the kit's Liberty whose header we take; empty for a process corner
  bool kit_tables = false;        // the kit ships tables at this corner to compare with
};

constexpr const char* kKit = "ihp-sg13g2";

// Every corner of the table, Liberty corners first
const std::vector<Corner>& corner_table();

// The corner of that name; an unknown corner or kit throws, naming the known
// ones. The table holds one kit.
Corner corner_named(const std::string& name, const std::string& kit = kKit);

// The names of the corners that have a Liberty, and the five process corners
std::vector<std::string> liberty_corner_names();
const std::vector<std::string>& process_names();
std::string name_list(const std::vector<std::string>& names);   // "tt, ss, ff" for messages

// Vmin and Monte Carlo run at a process section and a temperature, whatever
// the library's supply, so slow_1p08V_125C and slow_1p35V_125C share ss at
// 125 C. The bracket's top is the process corner's supply, 1.2 V. The name is
// PROCESS_TEMPERATURE with m for minus: tt_25C, ss_125C, ff_m40C.
Corner vmin_condition(const Corner& corner);
std::string temperature_name(double temperature);   // 125C, m40C

}  // namespace probearc
