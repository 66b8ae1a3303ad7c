#include "common/corner.hpp"

#include <cmath>

#include "common/error.hpp"

namespace probearc {

namespace {

Corner make(const std::string& name, const std::string& process, double vdd, double temperature,
            const std::string& liberty, bool kit_tables) {
  return {name, process, "mos_" + process, "mos_" + process + "_mismatch", vdd, temperature, liberty, kit_tables};
}

}  // namespace

const std::vector<Corner>& corner_table() {
  static const std::vector<Corner> table{
      make("tt", "tt", 1.20, 25, "sg13g2_stdcell_typ_1p20V_25C.lib", true),
      make("slow_1p08V_125C", "ss", 1.08, 125, "sg13g2_stdcell_slow_1p08V_125C.lib", true),
      make("fast_1p32V_m40C", "ff", 1.32, -40, "sg13g2_stdcell_fast_1p32V_m40C.lib", true),
      make("typ_1p50V_25C", "tt", 1.50, 25, "sg13g2_stdcell_typ_1p50V_25C.lib", true),
      make("slow_1p35V_125C", "ss", 1.35, 125, "sg13g2_stdcell_slow_1p35V_125C.lib", true),
      make("fast_1p65V_m40C", "ff", 1.65, -40, "sg13g2_stdcell_fast_1p65V_m40C.lib", true),
      make("ff", "ff", 1.20, 25, "", false),
      make("ss", "ss", 1.20, 25, "", false),
      make("fs", "fs", 1.20, 25, "", false),
      make("sf", "sf", 1.20, 25, "", false),
  };
  return table;
}

Corner corner_named(const std::string& name, const std::string& kit) {
  if (kit != kKit) throw Error("unknown kit '" + kit + "': the corner table holds " + std::string(kKit) + " only");
  for (const auto& corner : corner_table()) {
    if (corner.name == name) return corner;
  }
  std::vector<std::string> known;
  for (const auto& corner : corner_table()) known.push_back(corner.name);
  throw Error("unknown corner '" + name + "'; the known corners are " + name_list(known));
}

std::vector<std::string> liberty_corner_names() {
  std::vector<std::string> names;
  for (const auto& corner : corner_table()) {
    if (!corner.liberty.empty()) names.push_back(corner.name);
  }
  return names;
}

std::string name_list(const std::vector<std::string>& names) {
  std::string text;
  for (const auto& name : names) text += (text.empty() ? "" : ", ") + name;
  return text;
}

const std::vector<std::string>& process_names() {
  static const std::vector<std::string> names{"tt", "ff", "ss", "fs", "sf"};
  return names;
}

std::string temperature_name(double temperature) {
  if (temperature != std::round(temperature)) throw Error("temperature " + std::to_string(temperature) + " C is not whole");
  long whole = std::lround(temperature);
  return (whole < 0 ? "m" + std::to_string(-whole) : std::to_string(whole)) + "C";
}

Corner vmin_condition(const Corner& corner) {
  Corner process = corner_named(corner.process);
  process.name = corner.process + "_" + temperature_name(corner.temperature);
  process.temperature = corner.temperature;
  process.liberty.clear();
  process.kit_tables = false;
  return process;
}

}  // namespace probearc
