#pragma once

#include <map>
#include <string>
#include <vector>

namespace probearc::netlist {

enum class Polarity { N, P };

struct Device {
  std::string name;  // X1/XN0 when it came from an instance
  Polarity polarity = Polarity::N;
  std::string model;  // sg13_lv_nmos or sg13_lv_pmos
  std::string drain, gate, source, bulk;
  double w = 0, l = 0;  // metres
  int ng = 1;
  double m = 1;
  std::string file;
  int line = 0;
};

enum class Format { Spice, Cdl };

struct Cell {
  std::string name;
  std::vector<std::string> ports;  // as on the .subckt line
  std::vector<Device> devices;     // flattened
  Format format = Format::Spice;
  std::string file;
  int line = 0;
};

enum class Direction { Input, Output, Supply, Ground, Unused };

// Any *.PININFO line or M device makes the text CDL, and an X instance of
// sg13_lv_nmos or sg13_lv_pmos makes it SPICE. Both kinds of evidence, or
// neither, is an error.
Format detect_format(const std::string& text,
                     const std::string& file_label = "netlist text");

Cell read_cell(const std::string& path, const std::string& cell_name);
Cell parse_cell(const std::string& text, const std::string& file_label,
                const std::string& cell_name);
std::vector<std::string> list_cells(const std::string& path);

// The count names nearest to name by edit distance, ignoring case, nearest
// first; equal distances keep alphabetical order.
std::vector<std::string> nearest_names(const std::string& name, const std::vector<std::string>& names,
                                       std::size_t count = 3);

// Throws one Error of the file, without a line, that names every cell of
// cell_names that it lacks, each with its nearest cells.
void check_cells(const std::string& path, const std::vector<std::string>& cell_names);

double parse_value(const std::string& token);

// VDD is Supply and VSS is Ground by name. Any other port is an Output when it
// touches a drain or source, an Input when it reaches gates only, and Unused
// when it reaches nothing. A cell without both rails, or a port that reaches
// only bulks, is an error.
std::map<std::string, Direction> port_directions(const Cell& cell);

std::string default_netlist_path();

const char* to_string(Direction direction);
const char* to_string(Format format);

}  // namespace probearc::netlist
