#pragma once

#include <optional>
#include <string>
#include <vector>

#include "liberty/liberty.hpp"

namespace probearc::liberty::detail {

// NUMBERS
bool to_number(const std::string& text, double& value);   // whole text, finite
std::vector<double> number_list(const std::string& text, const std::string& file, int line,
                                const std::string& what);
void check_increasing(const std::vector<double>& index, const std::string& file, int line,
                      const std::string& what);
std::string format_value(double value);   // seven significant digits
std::string format_exact(double value);   // shortest text that reads back to the same double
std::string counted(std::size_t count, const std::string& noun);   // "1 row", "3 rows"

// TREE LOOKUP
// find_attribute throws when the attribute is given twice.
const Attribute* find_attribute(const Group& group, const std::string& name, const std::string& file);
std::vector<const Group*> find_groups(const Group& group, const std::string& type);

// UNITS
// A Liberty unit such as "1ns" or "100ps" of the given base unit, as a scale
// factor; nothing when the text is not such a unit.
std::optional<double> unit_scale(const std::string& text, const std::string& base);
std::optional<double> capacitance_scale(const std::vector<std::string>& values);   // (1, pf)

// HEADER
Header header_from_tree(const Group& library, const std::string& file);

std::string read_text(const std::string& path);

}  // namespace probearc::liberty::detail
