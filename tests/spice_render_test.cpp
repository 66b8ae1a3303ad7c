#include <gtest/gtest.h>

#include "common/error.hpp"
#include "spice/spice.hpp"

using probearc::Error;
using probearc::spice::read_template;
using probearc::spice::render;

namespace {

std::string case_path(const std::string& name) {
  return std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/spice/" + name;
}

}  // namespace

TEST(SpiceRender, FillsEveryField) {
  EXPECT_EQ(render("C1 y 0 {{load}}\n.temp {{temp}}\n", {{"load", "5f"}, {"temp", "27"}}, "t.sp"),
            "C1 y 0 5f\n.temp 27\n");
}

TEST(SpiceRender, FieldUsedTwiceIsFilledTwice) {
  EXPECT_EQ(render("{{vdd}} and {{vdd}}", {{"vdd", "1.2"}}, "t.sp"), "1.2 and 1.2");
}

TEST(SpiceRender, SpiceBracesAreLeftAlone) {
  EXPECT_EQ(render("CL y 0 {cl}\n", {}, "t.sp"), "CL y 0 {cl}\n");
}

TEST(SpiceRender, UnfilledFieldThrowsWithItsLine) {
  try {
    render("* title\nC1 y 0 {{load}}\n", {}, "t.sp");
    FAIL() << "no error for an unfilled field";
  } catch (const Error& error) {
    EXPECT_EQ(error.file(), "t.sp");
    EXPECT_EQ(error.line(), 2);
  }
}

TEST(SpiceRender, UnusedFieldThrows) {
  EXPECT_THROW(render("C1 y 0 {{load}}\n", {{"load", "5f"}, {"slew", "18.6p"}}, "t.sp"), Error);
}

TEST(SpiceRender, MalformedFieldThrows) {
  EXPECT_THROW(render("C1 y 0 {{load\n}}", {{"load", "5f"}}, "t.sp"), Error);
  EXPECT_THROW(render("C1 y 0 {{lo ad}}", {{"load", "5f"}}, "t.sp"), Error);
  EXPECT_THROW(render("C1 y 0 {{}}", {}, "t.sp"), Error);
}

TEST(SpiceRender, ValuesAreNotRescanned) {
  EXPECT_EQ(render("{{a}}", {{"a", "{{b}}"}}, "t.sp"), "{{b}}");
}

TEST(SpiceRender, InverterTemplateNeedsItsThreeFields) {
  std::string text = read_template(case_path("inv_1.sp"));
  std::map<std::string, std::string> fields{{"netlist", "cells.spice"}, {"load_p1", "5f"}, {"load_p2", "20f"}};
  std::string deck = render(text, fields, "inv_1.sp");
  EXPECT_NE(deck.find(".param cl=5f"), std::string::npos);
  EXPECT_NE(deck.find("alterparam cl=20f"), std::string::npos);

  fields.erase("load_p2");
  EXPECT_THROW(render(text, fields, "inv_1.sp"), Error);
}

TEST(SpiceRender, MissingTemplateThrows) {
  EXPECT_THROW(read_template(case_path("no_such_template.sp")), Error);
}
