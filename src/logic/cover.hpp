#pragma once

#include <cstdint>
#include <string>
#include <vector>

namespace probearc::logic {

constexpr int max_variables = 12;

// TRUTH TABLE
// Row index bit i holds variable i. Levels are single characters ('0', '1',
// and 'X', 'Z' where a switch-level table needs them).
class TruthTable {
 public:
  TruthTable(std::vector<std::string> names, char fill);

  int variables() const { return static_cast<int>(names_.size()); }
  std::uint32_t rows() const { return static_cast<std::uint32_t>(levels_.size()); }
  const std::vector<std::string>& names() const { return names_; }

  char at(std::uint32_t row) const;
  void set(std::uint32_t row, char level);
  std::vector<std::uint32_t> rows_at(char level) const;

 private:
  std::vector<std::string> names_;
  std::vector<char> levels_;
};

// CUBES
enum class Bit : char { Zero = '0', One = '1', DontCare = '-' };
using Cube = std::vector<Bit>;    // one entry per variable
using Cover = std::vector<Cube>;  // sum of products, empty for constant 0

Cube cube_from_string(const std::string& text);  // "10-" with variable 0 first
std::string to_string(const Cube& cube);
bool contains(const Cube& cube, std::uint32_t minterm);
std::vector<std::uint32_t> minterms(const Cube& cube);
std::vector<std::uint32_t> minterms(int n, const Cover& cover);
int literal_count(const Cube& cube);
int literal_count(const Cover& cover);
bool cube_less(const Cube& a, const Cube& b);  // the order every cover is printed in

// MINIMISATION
Cover minimise(int n, const std::vector<std::uint32_t>& onset,
               const std::vector<std::uint32_t>& dontcare);
Cover disjoint_cover(int n, const std::vector<std::uint32_t>& set);

// LIBERTY PRINTING
std::string to_liberty(const Cover& cover, const std::vector<std::string>& names);
std::string cube_to_liberty(const Cube& cube, const std::vector<std::string>& names);

}  // namespace probearc::logic
