#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/pdk.hpp"
#include "liberty/liberty.hpp"

namespace probearc::liberty {
namespace {

std::string case_path(const std::string& name) {
  // Headers cut from the kit's Liberty are fixtures; the rest are our own cases.
  const char* folder = name.rfind("header_", 0) == 0 ? "/tests/fixtures/liberty/" : "/tests/cases/liberty/";
  return std::string(PROBEARC_SOURCE_DIR) + folder + name;
}

std::string kit_liberty() {
  return probearc::pdk_root() +
         "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

// SHIPPED HEADER
TEST(LibertyHeader, ShippedTypicalUnits) {
  const Header header = read_header(kit_liberty());
  EXPECT_EQ(header.time_unit, "1ns");
  EXPECT_DOUBLE_EQ(header.time_unit_seconds, 1e-9);
  EXPECT_EQ(header.capacitive_load_unit_text, "1,pf");
  EXPECT_DOUBLE_EQ(header.capacitance_unit_farads, 1e-12);
  EXPECT_EQ(header.voltage_unit, "1V");
  EXPECT_EQ(header.current_unit, "1uA");
  EXPECT_EQ(header.pulling_resistance_unit, "1kohm");
  EXPECT_EQ(header.leakage_power_unit, "1pW");
  EXPECT_EQ(header.source_file, kit_liberty());
}

TEST(LibertyHeader, ShippedTypicalThresholds) {
  const Header header = read_header(kit_liberty());
  EXPECT_EQ(header.input_threshold_pct_rise, 50);
  EXPECT_EQ(header.input_threshold_pct_fall, 50);
  EXPECT_EQ(header.output_threshold_pct_rise, 50);
  EXPECT_EQ(header.output_threshold_pct_fall, 50);
  EXPECT_EQ(header.slew_lower_threshold_pct_rise, 20);
  EXPECT_EQ(header.slew_lower_threshold_pct_fall, 20);
  EXPECT_EQ(header.slew_upper_threshold_pct_rise, 80);
  EXPECT_EQ(header.slew_upper_threshold_pct_fall, 80);
  EXPECT_EQ(header.slew_derate_from_library, 1);
}

TEST(LibertyHeader, ShippedTypicalConditions) {
  const Header header = read_header(kit_liberty());
  EXPECT_EQ(header.nom_process, 1);
  EXPECT_DOUBLE_EQ(header.nom_voltage, 1.2);
  EXPECT_EQ(header.nom_temperature, 25);
  EXPECT_EQ(header.operating_conditions_name, "sg13g2_stdcell_typ_1p20V_25C");
  EXPECT_EQ(header.oc_process, 1);
  EXPECT_DOUBLE_EQ(header.oc_voltage, 1.2);
  EXPECT_EQ(header.oc_temperature, 25);
  EXPECT_EQ(header.delay_model, "table_lookup");
  EXPECT_DOUBLE_EQ(header.default_max_transition, 2.5074);
}

TEST(LibertyHeader, ShippedTypicalDelayIndex) {
  const Header header = read_header(kit_liberty());
  EXPECT_EQ(header.slew_index, (std::vector<double>{0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074}));
  EXPECT_EQ(header.load_index, (std::vector<double>{0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3}));
}

TEST(LibertyHeader, ShortCopyReadsAsShipped) {
  const Header shipped = read_header(kit_liberty());
  const Header copy = read_header(case_path("header_typ.lib"));
  EXPECT_EQ(copy.time_unit, shipped.time_unit);
  EXPECT_EQ(copy.slew_index, shipped.slew_index);
  EXPECT_EQ(copy.load_index, shipped.load_index);
  EXPECT_EQ(copy.slew_derate_from_library, shipped.slew_derate_from_library);
  EXPECT_EQ(copy.operating_conditions_name, shipped.operating_conditions_name);
}

// LIMITS
TEST(LibertyHeader, ThresholdAtHundredIsRead) {
  EXPECT_EQ(read_header(case_path("header_threshold_100.lib")).input_threshold_pct_rise, 100);
}

// GARBLED OR MISSING
struct BadHeader {
  const char* file;
  const char* attribute;
};

class BadHeaderFile : public ::testing::TestWithParam<BadHeader> {};

TEST_P(BadHeaderFile, ThrowsNamingAttributeAndFile) {
  const std::string path = case_path(GetParam().file);
  try {
    read_header(path);
    FAIL() << GetParam().file << " was read";
  } catch (const Error& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find(GetParam().attribute), std::string::npos) << message;
    EXPECT_NE(message.find(path), std::string::npos) << message;
    EXPECT_GT(error.line(), 0) << message;
  }
}

INSTANTIATE_TEST_SUITE_P(
    LibertyHeader, BadHeaderFile,
    ::testing::Values(BadHeader{"header_no_derate.lib", "slew_derate_from_library"},
                      BadHeader{"header_no_nom_voltage.lib", "nom_voltage"},
                      BadHeader{"header_no_operating_conditions.lib", "operating_conditions"},
                      BadHeader{"header_no_delay_template.lib", "input_net_transition"},
                      BadHeader{"header_bad_time_unit.lib", "time_unit"},
                      BadHeader{"header_bad_load_unit.lib", "capacitive_load_unit"},
                      BadHeader{"header_bad_threshold.lib", "slew_upper_threshold_pct_rise"},
                      BadHeader{"header_bad_delay_index.lib", "index_1"},
                      BadHeader{"header_threshold_above_100.lib", "input_threshold_pct_rise"},
                      BadHeader{"header_derate_above_1.lib", "slew_derate_from_library"},
                      BadHeader{"header_slew_lower_at_upper.lib", "slew_lower_threshold_pct_fall"}),
    [](const ::testing::TestParamInfo<BadHeader>& info) {
      std::string name = info.param.file;
      return name.substr(0, name.find('.'));
    });

TEST(LibertyHeader, MissingFileThrows) {
  EXPECT_THROW(read_header(case_path("nokit_header.lib")), Error);
}

// CELLS OF THE SHIPPED LIBRARY
TEST(LibertyLibrary, ShippedTristateBuffer) {
  const Library library = read_library(kit_liberty());
  EXPECT_EQ(library.name, "sg13g2_stdcell_typ_1p20V_25C");
  const Cell& cell = find_cell(library, "sg13g2_ebufn_2");
  EXPECT_DOUBLE_EQ(cell.area, 18.144);
  ASSERT_EQ(cell.pins.size(), 3u);

  const Pin& z = cell.pins[0];
  EXPECT_EQ(z.name, "Z");
  EXPECT_EQ(z.direction, "output");
  EXPECT_EQ(z.function, "A");
  EXPECT_EQ(z.three_state, "TE_B");
  EXPECT_DOUBLE_EQ(*z.capacitance, 0.00595145);
  EXPECT_DOUBLE_EQ(*z.max_capacitance, 0.6);
  ASSERT_EQ(z.timing.size(), 3u);

  const TimingArc& disable = z.timing[1];
  EXPECT_EQ(disable.related_pin, "TE_B");
  EXPECT_EQ(disable.timing_type, "three_state_disable");
  EXPECT_EQ(disable.timing_sense, "positive_unate");
  ASSERT_TRUE(disable.cell_rise);
  EXPECT_EQ(disable.cell_rise->template_name, "TIMING_DELAY_7x7ds1");
  EXPECT_DOUBLE_EQ(disable.cell_rise->index_2[0], 0.0054993);
  EXPECT_DOUBLE_EQ(disable.cell_rise->values[0][0], 0.0460745);
  EXPECT_DOUBLE_EQ(disable.cell_rise->values[3][6], 0.109706);

  const Pin& enable = cell.pins[2];
  EXPECT_EQ(enable.name, "TE_B");
  EXPECT_DOUBLE_EQ(*enable.rise_capacitance, 0.00658011);
  EXPECT_DOUBLE_EQ(*enable.max_transition, 2.5074);
}

TEST(LibertyLibrary, ShippedWhenConditions) {
  const Library library = read_library(kit_liberty());
  const Cell& cell = find_cell(library, "sg13g2_a21o_1");
  const TimingArc& arc = cell.pins[0].timing[0];
  EXPECT_EQ(arc.related_pin, "A1");
  EXPECT_EQ(arc.when, "!B1");
  EXPECT_TRUE(cell.pins[0].timing[1].when.empty());
  EXPECT_DOUBLE_EQ(arc.cell_fall->values[6][6], 1.06228);
}

TEST(LibertyLibrary, AbsentCellThrows) {
  const Library library = read_library(case_path("header_typ.lib"));
  EXPECT_TRUE(library.cells.empty());
  EXPECT_THROW(find_cell(library, "sg13g2_ebufn_2"), Error);
}

}  // namespace
}  // namespace probearc::liberty
