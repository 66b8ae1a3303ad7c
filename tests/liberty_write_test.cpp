#include <cmath>
#include <filesystem>
#include <fstream>
#include <string>

#include <gtest/gtest.h>
#include <unistd.h>

#include "common/error.hpp"
#include "liberty/liberty.hpp"

namespace probearc::liberty {
namespace {

namespace fs = std::filesystem;

std::string case_path(const std::string& name) {
  // Headers cut from the kit's Liberty are fixtures; the rest are our own cases.
  const char* folder = name.rfind("header_", 0) == 0 ? "/tests/fixtures/liberty/" : "/tests/cases/liberty/";
  return std::string(PROBEARC_SOURCE_DIR) + folder + name;
}

Header typical_header() { return read_header(case_path("header_typ.lib")); }

class Scratch {
 public:
  explicit Scratch(const std::string& name)
      : path_(fs::temp_directory_path() / ("probearc_liberty_" + name + "_" + std::to_string(getpid()))) {
    fs::remove_all(path_);
    fs::create_directories(path_);
  }
  ~Scratch() { fs::remove_all(path_); }

  std::string write(const std::string& name, const std::string& text) const {
    const std::string file = (path_ / name).string();
    std::ofstream(file) << text;
    return file;
  }

 private:
  fs::path path_;
};

// SAMPLE CELL
// Made-up values in an a21oi_1 shape. The output comes first so that the
// writer has to reorder the pins.
Table table(std::size_t rows, std::size_t columns, double base) {
  Table result;
  for (std::size_t i = 0; i < rows; ++i) result.index_1.push_back(0.0186 * std::pow(3.0, static_cast<double>(i)));
  for (std::size_t j = 0; j < columns; ++j) result.index_2.push_back(0.001 + 0.05 * static_cast<double>(j));
  for (std::size_t i = 0; i < rows; ++i) {
    result.values.emplace_back();
    for (std::size_t j = 0; j < columns; ++j) {
      result.values.back().push_back(base + 0.0123456789 * static_cast<double>(i) + 0.987654321 * static_cast<double>(j));
    }
  }
  return result;
}

Pin input(const std::string& name, double capacitance) {
  Pin pin;
  pin.name = name;
  pin.direction = "input";
  pin.capacitance = capacitance;
  pin.rise_capacitance = capacitance * 1.01;
  pin.fall_capacitance = capacitance * 0.99;
  pin.max_transition = 2.5074;
  return pin;
}

TimingArc arc(const std::string& related, const std::string& when, std::size_t rows, std::size_t columns) {
  TimingArc result;
  result.related_pin = related;
  result.timing_type = "combinational";
  result.timing_sense = "negative_unate";
  result.when = when;
  result.cell_rise = table(rows, columns, 0.05);
  result.cell_fall = table(rows, columns, 0.04);
  result.rise_transition = table(rows, columns, 0.03);
  result.fall_transition = table(rows, columns, 0.02);
  return result;
}

Cell sample_cell() {
  Pin y;
  y.name = "Y";
  y.direction = "output";
  y.function = "!((A1&A2)|B1)";
  y.max_capacitance = 0.3;
  y.min_capacitance = 0.001;
  y.timing.push_back(arc("A1", "A2&!B1", 2, 3));
  y.timing.push_back(arc("A1", "", 2, 3));
  y.timing.push_back(arc("B1", "A1&!A2", 3, 4));
  y.timing.push_back(arc("B1", "", 3, 4));

  Cell cell;
  cell.name = "sg13g2_a21oi_1";
  cell.area = 9.072;
  cell.pins = {y, input("A1", 0.0031234567), input("A2", 0.0029), input("B1", 0.0027)};
  return cell;
}

bool near(double a, double b) { return std::fabs(a - b) <= 1e-6 * std::fabs(b); }

void expect_same_table(const std::optional<Table>& read, const std::optional<Table>& written) {
  ASSERT_EQ(read.has_value(), written.has_value());
  if (!written) return;
  ASSERT_EQ(read->index_1.size(), written->index_1.size());
  ASSERT_EQ(read->index_2.size(), written->index_2.size());
  for (std::size_t i = 0; i < written->index_1.size(); ++i) EXPECT_TRUE(near(read->index_1[i], written->index_1[i]));
  for (std::size_t j = 0; j < written->index_2.size(); ++j) EXPECT_TRUE(near(read->index_2[j], written->index_2[j]));
  for (std::size_t i = 0; i < written->values.size(); ++i) {
    for (std::size_t j = 0; j < written->values[i].size(); ++j) {
      EXPECT_TRUE(near(read->values[i][j], written->values[i][j])) << read->values[i][j] << " " << written->values[i][j];
    }
  }
}

std::size_t position(const std::string& text, const std::string& part, std::size_t from = 0) {
  const std::size_t at = text.find(part, from);
  EXPECT_NE(at, std::string::npos) << "no " << part;
  return at;
}

// ROUND TRIP
TEST(LibertyWrite, CellRoundTrip) {
  const Cell cell = sample_cell();
  const Scratch scratch("round_trip");
  const std::string path = scratch.write("lib.lib", write_library(typical_header(), "probearc_tt", {write_cell(cell)}));
  const Library library = read_library(path);
  const Cell& read = find_cell(library, "sg13g2_a21oi_1");

  EXPECT_DOUBLE_EQ(read.area, cell.area);
  ASSERT_EQ(read.pins.size(), 4u);
  EXPECT_EQ(read.pins[0].name, "A1");
  EXPECT_EQ(read.pins[3].name, "Y");
  EXPECT_TRUE(near(*read.pins[0].capacitance, 0.0031234567));
  EXPECT_TRUE(near(*read.pins[0].rise_capacitance, *cell.pins[1].rise_capacitance));
  EXPECT_EQ(read.pins[3].function, cell.pins[0].function);
  EXPECT_DOUBLE_EQ(*read.pins[3].max_capacitance, 0.3);

  ASSERT_EQ(read.pins[3].timing.size(), 4u);
  for (std::size_t k = 0; k < 4; ++k) {
    const TimingArc& got = read.pins[3].timing[k];
    const TimingArc& want = cell.pins[0].timing[k];
    EXPECT_EQ(got.related_pin, want.related_pin);
    EXPECT_EQ(got.when, want.when);
    EXPECT_EQ(got.timing_sense, want.timing_sense);
    EXPECT_EQ(got.timing_type, want.timing_type);
    expect_same_table(got.cell_rise, want.cell_rise);
    expect_same_table(got.cell_fall, want.cell_fall);
    expect_same_table(got.rise_transition, want.rise_transition);
    expect_same_table(got.fall_transition, want.fall_transition);
  }
  EXPECT_EQ(read.pins[3].timing[2].cell_rise->template_name, "delay_template_3x4");
}

TEST(LibertyWrite, VminIsDeclaredAndReadBack) {
  Cell cell = sample_cell();
  cell.pins[0].timing[1].vmin = 0.0983398;
  const std::string text = write_cell(cell);
  EXPECT_NE(text.find("probearc_vmin : 0.0983398;"), std::string::npos) << text;
  const std::string library_text = write_library(typical_header(), "probearc_tt", {text});
  EXPECT_NE(library_text.find("define (probearc_vmin, timing, float);"), std::string::npos);

  const Scratch scratch("vmin");
  const Library library = read_library(scratch.write("lib.lib", library_text));
  const auto& timing = find_cell(library, "sg13g2_a21oi_1").pins[3].timing;
  EXPECT_FALSE(timing[0].vmin.has_value());
  ASSERT_TRUE(timing[1].vmin.has_value());
  EXPECT_DOUBLE_EQ(*timing[1].vmin, 0.0983398);

  // A library without the attribute declares nothing
  const std::string plain = write_library(typical_header(), "probearc_tt", {write_cell(sample_cell())});
  EXPECT_EQ(plain.find("define"), std::string::npos);
}

TEST(LibertyWrite, HeaderRoundTrip) {
  const Header header = typical_header();
  const Scratch scratch("header");
  const std::string path = scratch.write("lib.lib", write_library(header, "probearc_tt", {write_cell(sample_cell())}));
  const Header read = read_header(path);
  EXPECT_EQ(read.time_unit, header.time_unit);
  EXPECT_EQ(read.capacitive_load_unit_text, header.capacitive_load_unit_text);
  EXPECT_EQ(read.leakage_power_unit, header.leakage_power_unit);
  EXPECT_EQ(read.slew_lower_threshold_pct_fall, header.slew_lower_threshold_pct_fall);
  EXPECT_EQ(read.slew_upper_threshold_pct_rise, header.slew_upper_threshold_pct_rise);
  EXPECT_EQ(read.input_threshold_pct_rise, header.input_threshold_pct_rise);
  EXPECT_EQ(read.slew_derate_from_library, header.slew_derate_from_library);
  EXPECT_EQ(read.nom_voltage, header.nom_voltage);
  EXPECT_EQ(read.operating_conditions_name, header.operating_conditions_name);
  EXPECT_EQ(read.oc_temperature, header.oc_temperature);
  EXPECT_EQ(read.default_max_transition, header.default_max_transition);
  EXPECT_EQ(read.slew_index, header.slew_index);
  EXPECT_EQ(read.load_index, header.load_index);
}

TEST(LibertyWrite, DriverWaveformAtEveryTemplateSlew) {
  Header header = typical_header();
  header.driver_waveform_time = {0, 0.25, 1.5};
  header.driver_waveform_share = {0, 0.5, 1};
  const std::string text = write_library(header, "probearc_tt", {write_cell(sample_cell())});
  EXPECT_NE(text.find("lu_table_template (driver_waveform_template) {\n    variable_1 : input_net_transition;\n"
                      "    variable_2 : normalized_voltage;"),
            std::string::npos);
  // 0.0966 ns between 20% and 80% is a 0.161 ns ramp, so the half share lies at 0.04025 ns
  EXPECT_NE(text.find("\"0, 0.04025, 0.2415\""), std::string::npos) << text;

  // The delay template is still the one that the header is read back from,
  // and the shape comes back in ramp units from every row
  const Scratch scratch("waveform");
  const Header read = read_header(scratch.write("lib.lib", text));
  EXPECT_EQ(read.slew_index, header.slew_index);
  EXPECT_EQ(read.driver_waveform_share, header.driver_waveform_share);
  ASSERT_EQ(read.driver_waveform_time.size(), 3u);
  EXPECT_NEAR(read.driver_waveform_time[1], 0.25, 1e-7);
  EXPECT_NEAR(read.driver_waveform_time[2], 1.5, 1e-7);

  // A row of another shape, or a row missing, is refused
  std::string bent = text;
  bent.replace(bent.find("\"0, 0.04025, 0.2415\""), 20, "\"0, 0.05025, 0.2415\"");
  EXPECT_THROW(read_header(scratch.write("bent.lib", bent)), Error);
  std::string short_row = text;
  short_row.replace(short_row.find("\"0, 0.04025, 0.2415\""), 20, "\"0, 0.04025\"");
  EXPECT_THROW(read_header(scratch.write("short.lib", short_row)), Error);
  EXPECT_TRUE(read_header(scratch.write("plain.lib", write_library(typical_header(), "probearc_tt", {write_cell(sample_cell())})))
                  .driver_waveform_time.empty());

  header.driver_waveform_share.pop_back();
  EXPECT_THROW(write_library(header, "probearc_tt", {write_cell(sample_cell())}), Error);
  EXPECT_EQ(write_library(typical_header(), "probearc_tt", {write_cell(sample_cell())}).find("normalized_driver_waveform"),
            std::string::npos);
}

TEST(LibertyWrite, SevenDigitsRoundTrip) {
  Cell cell = sample_cell();
  cell.pins[1].capacitance = 1.0000049e-3;
  const Library library = [&] {
    const Scratch scratch("digits");
    return read_library(scratch.write("lib.lib", write_library(typical_header(), "probearc_tt", {write_cell(cell)})));
  }();
  const double read = *library.cells[0].pins[0].capacitance;
  EXPECT_NE(read, 1.0000049e-3);
  EXPECT_LE(std::fabs(read - 1.0000049e-3), 1e-6 * 1.0000049e-3);
}

// LAYOUT
TEST(LibertyWrite, InputsBeforeOutputs) {
  const std::string text = write_cell(sample_cell());
  EXPECT_LT(position(text, "pin (A1)"), position(text, "pin (A2)"));
  EXPECT_LT(position(text, "pin (B1)"), position(text, "pin (Y)"));
}

TEST(LibertyWrite, InputAttributeOrder) {
  const std::string text = write_cell(sample_cell());
  const std::size_t pin = position(text, "pin (A1)");
  const std::size_t direction = position(text, "direction : input;", pin);
  const std::size_t capacitance = position(text, "capacitance :", direction);
  const std::size_t rise = position(text, "rise_capacitance :", capacitance);
  const std::size_t fall = position(text, "fall_capacitance :", rise);
  const std::size_t transition = position(text, "max_transition :", fall);
  EXPECT_LT(transition, position(text, "pin (A2)"));
}

TEST(LibertyWrite, OutputAttributeOrder) {
  Cell cell = sample_cell();
  cell.pins[0].three_state = "B1";
  cell.pins[0].rise_capacitance = cell.pins[0].fall_capacitance = 0.001;
  const std::string text = write_cell(cell);
  const std::size_t pin = position(text, "pin (Y)");
  const std::size_t function = position(text, "function : \"!((A1&A2)|B1)\";", position(text, "direction : output;", pin));
  const std::size_t maximum = position(text, "max_capacitance :", position(text, "three_state : \"B1\";", function));
  const std::size_t timing = position(text, "timing ()", position(text, "min_capacitance :", maximum));
  const std::size_t related = position(text, "related_pin : \"A1\";", timing);
  const std::size_t when = position(text, "when : \"A2&!B1\";", position(text, "timing_type : combinational;",
                                                                      position(text, "timing_sense : negative_unate;", related)));
  position(text, "cell_rise (delay_template_2x3)", position(text, "sdf_cond :", when));
}

// THREE-STATE LOAD
// The sample's tables start at 0.001 pF, so a three-state Y whose own
// capacitance of one edge lies above that is refused, and one at it is written.
Cell tristate_cell(double rise, double fall) {
  Cell cell = sample_cell();
  cell.pins[0].three_state = "B1";
  cell.pins[0].rise_capacitance = rise;
  cell.pins[0].fall_capacitance = fall;
  return cell;
}

TEST(LibertyWrite, TristateTablesFromThePinCapacitanceAreWritten) {
  EXPECT_NO_THROW(write_cell(tristate_cell(0.001, 0.0009)));
  EXPECT_NO_THROW(write_cell(tristate_cell(0.0009, 0.001)));
}

TEST(LibertyWrite, TristateRiseTableBelowThePinCapacitanceThrows) {
  try {
    write_cell(tristate_cell(0.0011, 0.001));
    FAIL() << "a rise table below the rise_capacitance was written";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("cell_rise: the load index 0.001 is below"), std::string::npos)
        << error.what();
  }
}

TEST(LibertyWrite, TristateFallTableBelowThePinCapacitanceThrows) {
  try {
    write_cell(tristate_cell(0.001, 0.0011));
    FAIL() << "a fall table below the fall_capacitance was written";
  } catch (const Error& error) {
    EXPECT_NE(std::string(error.what()).find("cell_fall: the load index 0.001 is below"), std::string::npos)
        << error.what();
  }
}

TEST(LibertyWrite, TristateOutputWithoutItsCapacitanceThrows) {
  Cell cell = tristate_cell(0.001, 0.001);
  cell.pins[0].fall_capacitance.reset();
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, SdfConditionOfSingleLiteral) {
  Cell cell = sample_cell();
  cell.pins[0].timing[0].when = "B1";
  EXPECT_NE(write_cell(cell).find("sdf_cond : \"(B1 == 1'b1)\";"), std::string::npos);
}

TEST(LibertyWrite, SdfConditionOfCube) {
  EXPECT_NE(write_cell(sample_cell()).find("sdf_cond : \"(A2 == 1'b1 && B1 == 1'b0)\";"), std::string::npos);
}

TEST(LibertyWrite, NoSdfConditionForSum) {
  Cell cell = sample_cell();
  cell.pins[0].timing = {arc("A1", "A2|!B1", 2, 3)};
  const std::string text = write_cell(cell);
  EXPECT_NE(text.find("when : \"A2|!B1\";"), std::string::npos);
  EXPECT_EQ(text.find("sdf_cond"), std::string::npos);
}

TEST(LibertyWrite, NoSdfConditionForImplicitAnd) {
  Cell cell = sample_cell();
  cell.pins[0].timing = {arc("A1", "A2 !B1", 2, 3)};
  EXPECT_EQ(write_cell(cell).find("sdf_cond"), std::string::npos);
}

TEST(LibertyWrite, OneTemplatePerShape) {
  const std::string text = write_library(typical_header(), "probearc_tt", {write_cell(sample_cell())});
  const Group library = parse(text, "written");
  std::vector<std::string> names;
  for (const Group& group : library.groups) {
    if (group.type != "lu_table_template") continue;
    names.push_back(group.names[0]);
    if (group.names[0] == "delay_template") continue;
    for (const Attribute& attribute : group.attributes) {
      if (attribute.name == "index_1") {
        const std::size_t commas = std::count(attribute.values[0].begin(), attribute.values[0].end(), ',');
        EXPECT_EQ(std::to_string(commas + 1), group.names[0].substr(15, 1)) << group.names[0];
      }
    }
  }
  EXPECT_EQ(names, (std::vector<std::string>{"delay_template", "delay_template_2x3", "delay_template_3x4"}));
  EXPECT_EQ(text.find("define"), std::string::npos);
}

// REFUSED CELLS
TEST(LibertyWrite, RaggedTableThrows) {
  Cell cell = sample_cell();
  cell.pins[0].timing[0].cell_rise->values[1].pop_back();
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, MissingRowThrows) {
  Cell cell = sample_cell();
  cell.pins[0].timing[0].cell_fall->values.pop_back();
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, NotANumberThrows) {
  Cell cell = sample_cell();
  cell.pins[0].timing[2].fall_transition->values[2][3] = std::nan("");
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, DelayWithoutTransitionThrows) {
  Cell cell = sample_cell();
  cell.pins[0].timing[1].rise_transition.reset();
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, TransitionWithoutDelayThrows) {
  Cell cell = sample_cell();
  cell.pins[0].timing[1].cell_fall.reset();
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, OneEdgeArcIsWritten) {
  Cell cell = sample_cell();
  cell.pins[0].timing[1].cell_fall.reset();
  cell.pins[0].timing[1].fall_transition.reset();
  EXPECT_NO_THROW(write_cell(cell));
}

TEST(LibertyWrite, UnknownPinInWhenThrows) {
  Cell cell = sample_cell();
  cell.pins[0].timing[0].when = "A2&!C1";
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, GarbledFunctionThrows) {
  Cell cell = sample_cell();
  cell.pins[0].function = "!((A1&A2)|";
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, MissingAreaThrows) {
  Cell cell = sample_cell();
  cell.area = 0;
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, RelatedPinMustBeInput) {
  Cell cell = sample_cell();
  cell.pins[0].timing[0].related_pin = "Y";
  EXPECT_THROW(write_cell(cell), Error);
}

TEST(LibertyWrite, GarbledCellTextThrows) {
  std::string text = write_cell(sample_cell());
  text.erase(text.rfind('}'));
  EXPECT_THROW(write_library(typical_header(), "probearc_tt", {text}), Error);
}

TEST(LibertyWrite, SameCellTwiceThrows) {
  const std::string text = write_cell(sample_cell());
  EXPECT_THROW(write_library(typical_header(), "probearc_tt", {text, text}), Error);
}

TEST(LibertyWrite, GarbledHeaderThrows) {
  Header header = typical_header();
  header.time_unit = "1nsec";
  EXPECT_THROW(write_library(header, "probearc_tt", {write_cell(sample_cell())}), Error);
}

// MERGE
TEST(LibertyMerge, TwoCellFiles) {
  Cell second = sample_cell();
  second.name = "sg13g2_a21oi_2";
  second.area = 14.5152;
  const Scratch scratch("merge");
  const std::string first_path = scratch.write("a21oi_1.lib", write_cell(sample_cell()));
  const std::string second_path = scratch.write("a21oi_2.lib", write_cell(second));
  const std::string merged = scratch.write("merged.lib", merge_cell_files(typical_header(), "probearc_tt", {first_path, second_path}));

  const Library library = read_library(merged);
  ASSERT_EQ(library.cells.size(), 2u);
  EXPECT_EQ(library.cells[0].name, "sg13g2_a21oi_1");
  EXPECT_EQ(library.cells[1].name, "sg13g2_a21oi_2");
  EXPECT_DOUBLE_EQ(find_cell(library, "sg13g2_a21oi_2").area, 14.5152);
  EXPECT_EQ(library.name, "probearc_tt");
}

TEST(LibertyMerge, LibraryInsteadOfCellThrows) {
  const Scratch scratch("merge_library");
  const std::string good = scratch.write("good.lib", write_cell(sample_cell()));
  EXPECT_THROW(merge_cell_files(typical_header(), "probearc_tt", {good, case_path("merge_not_cell.lib")}), Error);
}

TEST(LibertyMerge, TwoCellsInOneFileThrows) {
  EXPECT_THROW(merge_cell_files(typical_header(), "probearc_tt", {case_path("merge_two_cells.lib")}), Error);
}

TEST(LibertyMerge, TruncatedFileThrowsWithItsName) {
  const Scratch scratch("merge_truncated");
  std::string text = write_cell(sample_cell());
  const std::string path = scratch.write("cut.lib", text.substr(0, text.size() / 2));
  try {
    merge_cell_files(typical_header(), "probearc_tt", {path});
    FAIL() << "truncated file merged";
  } catch (const Error& error) {
    EXPECT_EQ(error.file(), path);
  }
}

TEST(LibertyMerge, MissingFileThrows) {
  EXPECT_THROW(merge_cell_files(typical_header(), "probearc_tt", {case_path("nokit_cell.lib")}), Error);
}

}  // namespace
}  // namespace probearc::liberty
