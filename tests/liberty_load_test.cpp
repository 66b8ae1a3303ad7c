#include <cmath>
#include <string>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "liberty/liberty.hpp"

namespace probearc::liberty {
namespace {

Pin tristate(double rise, double fall) {
  Pin pin;
  pin.name = "Z";
  pin.direction = "output";
  pin.function = "A";
  pin.three_state = "TE_B";
  pin.rise_capacitance = rise;
  pin.fall_capacitance = fall;
  return pin;
}

std::string message(double index_2, double held) {
  try {
    external_load(index_2, held, "sg13g2_ebufn_2/Z cell_fall");
  } catch (const Error& error) {
    return error.what();
  }
  return "";
}

// HELD CAPACITANCE
TEST(LibertyLoad, EachEdgeHoldsItsOwnCapacitance) {
  EXPECT_DOUBLE_EQ(held_capacitance(tristate(0.005118, 0.004902), true, "here"), 0.005118);
  EXPECT_DOUBLE_EQ(held_capacitance(tristate(0.005118, 0.004902), false, "here"), 0.004902);
  EXPECT_DOUBLE_EQ(held_capacitance(tristate(0.004902, 0.005118), true, "here"), 0.004902);
  EXPECT_DOUBLE_EQ(held_capacitance(tristate(0.004902, 0.005118), false, "here"), 0.005118);
}

TEST(LibertyLoad, TwoStateOutputHoldsNothing) {
  Pin pin = tristate(0.005, 0.004);
  pin.three_state.clear();
  EXPECT_EQ(held_capacitance(pin, true, "here"), 0);
  EXPECT_EQ(held_capacitance(pin, false, "here"), 0);
}

TEST(LibertyLoad, TristateWithoutItsCapacitanceThrows) {
  Pin pin = tristate(0.005, 0.004);
  pin.rise_capacitance.reset();
  EXPECT_THROW(held_capacitance(pin, true, "here"), Error);
  EXPECT_DOUBLE_EQ(held_capacitance(pin, false, "here"), 0.004);
  pin = tristate(0.005, std::nan(""));
  EXPECT_THROW(held_capacitance(pin, false, "here"), Error);
}

// EXTERNAL LOAD
TEST(LibertyLoad, ExternalIsTheIndexLessTheHeldCapacitance) {
  EXPECT_NEAR(external_load(0.010, 0.004902, "here"), 0.005098, 1e-15);
  EXPECT_EQ(external_load(0.010, 0, "here"), 0.010);
}

TEST(LibertyLoad, IndexAtTheCapacitanceIsNoExternalLoad) {
  EXPECT_EQ(external_load(0.004902, 0.004902, "here"), 0);
  // Written to seven digits, an equal index can read a little low
  EXPECT_EQ(external_load(0.004902 * (1 - 0.9e-6), 0.004902, "here"), 0);
}

TEST(LibertyLoad, IndexJustBelowTheCapacitanceIsRefused) {
  const std::string text = message(0.004902 * (1 - 1.1e-6), 0.004902);
  EXPECT_NE(text.find("sg13g2_ebufn_2/Z cell_fall: the load index"), std::string::npos) << text;
  EXPECT_NE(text.find("is below the three-state output's own capacitance 0.004902"), std::string::npos) << text;
  EXPECT_NE(message(0.001, 0.004902).find("the load index 0.001 is below"), std::string::npos);
}

TEST(LibertyLoad, GarbledValuesAreRefused) {
  EXPECT_THROW(external_load(std::nan(""), 0.004, "here"), Error);
  EXPECT_THROW(external_load(0.01, std::nan(""), "here"), Error);
  EXPECT_THROW(external_load(0.01, -0.001, "here"), Error);
}

// WRITTEN VALUES
TEST(LibertyLoad, WrittenValueKeepsSevenDigits) {
  EXPECT_DOUBLE_EQ(written_value(0.00511812345), 0.005118123);
  EXPECT_DOUBLE_EQ(written_value(18.4471), 18.4471);
}

}  // namespace
}  // namespace probearc::liberty
