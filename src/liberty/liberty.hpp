#pragma once

#include <optional>
#include <string>
#include <vector>

namespace probearc::liberty {

// SYNTAX TREE
struct Attribute {
  std::string name;
  std::vector<std::string> values;   // strings without their quotes
  bool complex = false;              // `a (v1, v2);` rather than `a : v;`
  int line = 0;
  std::vector<int> value_lines;      // line of each value
};

struct Group {
  std::string type;
  std::vector<std::string> names;
  std::vector<Attribute> attributes;
  std::vector<Group> groups;
  int line = 0;
};

// Both throw probearc::Error with file and line on any syntax error, and on a
// table whose values do not match its index. The text must hold exactly one
// top-level group, which is returned.
Group parse(const std::string& text, const std::string& file_label);
Group parse_file(const std::string& path);

// LIBRARY CONTENTS
struct Table {                       // values[i][j] at index_1[i], index_2[j], in library units
  std::string template_name;
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;
};

struct TimingArc {
  std::string related_pin, timing_type, timing_sense, when;   // when is empty for none
  std::optional<Table> cell_rise, cell_fall, rise_transition, fall_transition;
  std::optional<double> vmin;   // V, the user attribute probearc_vmin
};

struct Pin {
  std::string name, direction, function, three_state;
  std::optional<double> capacitance, rise_capacitance, fall_capacitance;
  std::optional<double> max_capacitance, min_capacitance, max_transition;
  std::vector<TimingArc> timing;
};

struct Cell {
  std::string name;
  double area = 0;
  std::vector<Pin> pins;
};

// What characterisation takes from the shipped library of a corner.
struct Header {
  std::string time_unit;                   // "1ns"
  std::string capacitive_load_unit_text;   // "1,pf"
  std::string voltage_unit, current_unit, pulling_resistance_unit, leakage_power_unit;
  double time_unit_seconds = 0;
  double capacitance_unit_farads = 0;
  double input_threshold_pct_rise = 0, input_threshold_pct_fall = 0;
  double output_threshold_pct_rise = 0, output_threshold_pct_fall = 0;
  double slew_lower_threshold_pct_rise = 0, slew_lower_threshold_pct_fall = 0;
  double slew_upper_threshold_pct_rise = 0, slew_upper_threshold_pct_fall = 0;
  double slew_derate_from_library = 0;
  double nom_process = 0, nom_voltage = 0, nom_temperature = 0;
  std::string operating_conditions_name;
  double oc_process = 0, oc_voltage = 0, oc_temperature = 0;
  std::string delay_model;
  double default_max_transition = 0;
  std::vector<double> slew_index, load_index;   // delay template, library units
  std::string source_file;
  // The tables' input edge in units of a rail-to-rail ramp, written as
  // normalized_driver_waveform at each slew of the delay template; empty for
  // a library without one
  std::vector<double> driver_waveform_time, driver_waveform_share;
};

// Every field is required. A missing or unparsable one throws, naming the
// attribute and the file. The delay template is the one lu_table_template
// whose variable_1 is input_net_transition, or, in a library that we wrote,
// the one of those named delay_template.
Header read_header(const std::string& path);

struct Library {
  std::string name;
  Header header;
  std::vector<Cell> cells;
};

Library read_library(const std::string& path);
const Cell& find_cell(const Library& library, const std::string& name);
const Cell& find_cell(Library&& library, const std::string& name) = delete;   // would dangle

// WRITING
// write_cell names every table's template after its shape (delay_template_5x7),
// whatever Table::template_name holds. write_library declares one template per
// shape that its cells use, and delay_template with the header's own index.
std::string write_cell(const Cell& cell);
std::string write_library(const Header& header, const std::string& library_name,
                          const std::vector<std::string>& cell_texts);
std::string merge_cell_files(const Header& header, const std::string& library_name,
                             const std::vector<std::string>& cell_file_paths);

// THREE-STATE LOAD
// index_2 of every table of a three-state output is the total load on its
// net, the pin's own capacitance of the table's output edge included, as
// OpenSTA and the kit take it. A transient applies index_2 less that
// capacitance as its external capacitor.

// The value that a Liberty file holds for a number that we write (seven
// significant digits), so that a run applies what a reader sees.
double written_value(double value);

// The pin's own capacitance that the tables of one output edge hold, in library
// units: rise_capacitance for cell_rise and rise_transition, fall_capacitance
// for cell_fall and fall_transition, and 0 for an output that is not
// three-state. Throws, naming where, when a three-state output lacks it.
double held_capacitance(const Pin& pin, bool rise, const std::string& where);

// The external capacitor of a table's load index: index_2 less the held
// capacitance, both in library units. An index below the held capacitance is
// refused with a message naming where; within a part in a million of it (the
// rounding of a written number) it gives 0.
double external_load(double index_2, double held, const std::string& where);

// Bilinear inside the table and linear extrapolation from the outer interval
// outside it, as OpenSTA looks up NLDM tables. An axis of one point is flat.
double interpolate(const Table& table, double index_1_value, double index_2_value);

}  // namespace probearc::liberty
