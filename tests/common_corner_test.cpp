#include <string>

#include <gtest/gtest.h>

#include "common/corner.hpp"
#include "common/error.hpp"

using namespace probearc;

namespace {

std::string message_of(const std::string& name, const std::string& kit = kKit) {
  try {
    corner_named(name, kit);
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

}  // namespace

TEST(CornerTable, LibertyCornersCarryTheKitsSupplyAndTemperature) {
  const Corner slow = corner_named("slow_1p08V_125C");
  EXPECT_EQ(slow.process, "ss");
  EXPECT_EQ(slow.section, "mos_ss");
  EXPECT_EQ(slow.mismatch_section, "mos_ss_mismatch");
  EXPECT_DOUBLE_EQ(slow.vdd, 1.08);
  EXPECT_DOUBLE_EQ(slow.temperature, 125);
  EXPECT_EQ(slow.liberty, "sg13g2_stdcell_slow_1p08V_125C.lib");

  const Corner fast = corner_named("fast_1p65V_m40C");
  EXPECT_EQ(fast.section, "mos_ff");
  EXPECT_DOUBLE_EQ(fast.vdd, 1.65);
  EXPECT_DOUBLE_EQ(fast.temperature, -40);

  const Corner typical = corner_named("tt");
  EXPECT_EQ(typical.liberty, "sg13g2_stdcell_typ_1p20V_25C.lib");
  EXPECT_TRUE(typical.kit_tables);
  EXPECT_EQ(liberty_corner_names().size(), 6u);
}

// Every Liberty corner but tt is named after its kit file
TEST(CornerTable, NamesFollowTheKitsFiles) {
  for (const auto& name : liberty_corner_names()) {
    const Corner corner = corner_named(name);
    if (name == "tt") continue;
    EXPECT_EQ(corner.liberty, "sg13g2_stdcell_" + name + ".lib");
  }
}

TEST(CornerTable, ProcessCornersHaveNoLiberty) {
  for (const auto& name : process_names()) {
    const Corner corner = corner_named(name);
    EXPECT_EQ(corner.process, name);
    EXPECT_DOUBLE_EQ(corner.vdd, 1.2);
    EXPECT_DOUBLE_EQ(corner.temperature, 25);
    EXPECT_EQ(corner.liberty.empty(), name != "tt") << name;
  }
}

TEST(CornerTable, UnknownCornerFailsAndListsTheKnownOnes) {
  const std::string message = message_of("slow_1p08V_25C");
  EXPECT_NE(message.find("unknown corner 'slow_1p08V_25C'"), std::string::npos) << message;
  for (const auto& corner : corner_table()) EXPECT_NE(message.find(corner.name), std::string::npos) << corner.name;
  EXPECT_THROW(corner_named(""), Error);
  EXPECT_THROW(corner_named("TT"), Error);
}

TEST(CornerTable, UnknownKitFails) {
  const std::string message = message_of("tt", "nokit");
  EXPECT_NE(message.find("unknown kit 'nokit'"), std::string::npos) << message;
}

// Vmin takes the process and the temperature, not the library's supply
TEST(VminCondition, SharedByCornersOfOneProcessAndTemperature) {
  const Corner low = vmin_condition(corner_named("slow_1p08V_125C"));
  const Corner high = vmin_condition(corner_named("slow_1p35V_125C"));
  EXPECT_EQ(low.name, "ss_125C");
  EXPECT_EQ(high.name, "ss_125C");
  EXPECT_EQ(low.section, "mos_ss");
  EXPECT_DOUBLE_EQ(low.temperature, 125);
  EXPECT_DOUBLE_EQ(low.vdd, 1.2);
  EXPECT_DOUBLE_EQ(high.vdd, 1.2);
  EXPECT_TRUE(low.liberty.empty());

  EXPECT_EQ(vmin_condition(corner_named("fast_1p32V_m40C")).name, "ff_m40C");
  EXPECT_EQ(vmin_condition(corner_named("tt")).name, "tt_25C");
  EXPECT_EQ(vmin_condition(corner_named("typ_1p50V_25C")).name, "tt_25C");
  EXPECT_EQ(vmin_condition(corner_named("sf")).name, "sf_25C");
}

TEST(VminCondition, TemperatureNames) {
  EXPECT_EQ(temperature_name(125), "125C");
  EXPECT_EQ(temperature_name(-40), "m40C");
  EXPECT_EQ(temperature_name(0), "0C");
  EXPECT_THROW(temperature_name(25.5), Error);
}
