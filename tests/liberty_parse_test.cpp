#include <cstdlib>
#include <string>

#include <gtest/gtest.h>

#include "common/error.hpp"
#include "common/pdk.hpp"
#include "liberty/liberty.hpp"

namespace probearc::liberty {
namespace {

std::string case_path(const std::string& name) {
  return std::string(PROBEARC_SOURCE_DIR) + "/tests/cases/liberty/" + name;
}

std::string kit_liberty() {
  return probearc::pdk_root() +
         "/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib";
}

const Attribute& attribute(const Group& group, const std::string& name) {
  for (const Attribute& item : group.attributes) {
    if (item.name == name) return item;
  }
  throw Error("test: no attribute " + name + " in " + group.type);
}

const Group& child(const Group& group, const std::string& type) {
  for (const Group& item : group.groups) {
    if (item.type == type) return item;
  }
  throw Error("test: no group " + type + " in " + group.type);
}

class LibertyFeatures : public ::testing::Test {
 protected:
  static void SetUpTestSuite() { tree = new Group(parse_file(case_path("syntax_features.lib"))); }
  static void TearDownTestSuite() { delete tree; }
  static Group* tree;
};
Group* LibertyFeatures::tree = nullptr;

// FEATURES
TEST_F(LibertyFeatures, CommentsKeepLineNumbers) {
  EXPECT_EQ(tree->type, "library");
  EXPECT_EQ(tree->line, 3);
  EXPECT_EQ(attribute(*tree, "delay_model").values, std::vector<std::string>{"table_lookup"});
  EXPECT_EQ(attribute(*tree, "capacitive_load_unit").line, 6);
}

TEST_F(LibertyFeatures, QuotedStringKeepsCommas) {
  const Attribute& comment = attribute(*tree, "comment");
  EXPECT_FALSE(comment.complex);
  EXPECT_EQ(comment.values, std::vector<std::string>{"a, b, and c"});
}

TEST_F(LibertyFeatures, ContinuationInsideString) {
  EXPECT_EQ(attribute(*tree, "long_text").values[0], "first part second part");
  EXPECT_EQ(child(*tree, "lu_table_template").line, 11);
}

TEST_F(LibertyFeatures, NumbersStayText) {
  EXPECT_EQ(attribute(*tree, "nom_voltage").values[0], "-1.5e-3");
  EXPECT_EQ(attribute(*tree, "capacitive_load_unit").values, (std::vector<std::string>{"1", "pf"}));
}

TEST_F(LibertyFeatures, DefineIsComplexAttribute) {
  const Attribute& define = attribute(*tree, "define");
  EXPECT_TRUE(define.complex);
  EXPECT_EQ(define.values, (std::vector<std::string>{"probearc_vmin", "timing", "float"}));
  EXPECT_EQ(define.line, 4);
}

TEST_F(LibertyFeatures, NestedGroups) {
  const Group& cell = child(*tree, "cell");
  EXPECT_EQ(cell.names, std::vector<std::string>{"c1"});
  EXPECT_EQ(child(cell, "ff").names, (std::vector<std::string>{"IQ", "IQN"}));

  const Group& timing = child(child(cell, "pin"), "timing");
  EXPECT_TRUE(timing.names.empty());
  const Attribute& values = attribute(child(timing, "cell_rise"), "values");
  EXPECT_EQ(values.values, (std::vector<std::string>{"1, 2, 3", "4, 5, 6"}));
  EXPECT_EQ(values.line, 27);
  EXPECT_EQ(values.value_lines, (std::vector<int>{28, 29}));
}

TEST(LibertyParse, ShippedLibrary) {
  const Group library = parse_file(kit_liberty());
  int cells = 0;
  for (const Group& group : library.groups) cells += group.type == "cell";
  EXPECT_EQ(library.names, std::vector<std::string>{"sg13g2_stdcell_typ_1p20V_25C"});
  EXPECT_EQ(cells, 84);
}

// FAILURES
struct Broken {
  const char* file;
  int line;
  const char* message;
};

class BrokenInput : public ::testing::TestWithParam<Broken> {};

TEST_P(BrokenInput, ThrowsWithFileAndLine) {
  const Broken& broken = GetParam();
  const std::string path = case_path(broken.file);
  try {
    parse_file(path);
    FAIL() << broken.file << " parsed";
  } catch (const Error& error) {
    EXPECT_EQ(error.file(), path);
    EXPECT_EQ(error.line(), broken.line) << error.what();
    EXPECT_NE(std::string(error.what()).find(broken.message), std::string::npos) << error.what();
  }
}

INSTANTIATE_TEST_SUITE_P(
    LibertyParse, BrokenInput,
    ::testing::Values(Broken{"bad_truncated.lib", 2, "cell (c1) is not closed"},
                      Broken{"bad_extra_brace.lib", 6, "unbalanced '}'"},
                      Broken{"bad_missing_semicolon.lib", 3, "missing ';' after attribute 'area'"},
                      Broken{"bad_missing_semicolon_complex.lib", 5, "missing ';' or '{' after 'index_1"},
                      Broken{"bad_table_rows.lib", 15, "3 rows but index_1 has 2"},
                      Broken{"bad_table_rows_short.lib", 15, "1 row but index_1 has 2"},
                      Broken{"bad_table_row_length.lib", 17, "row 2 has 2 values but index_2 has 3"},
                      Broken{"bad_table_row_long.lib", 17, "row 2 has 4 values but index_2 has 3"},
                      Broken{"bad_table_number.lib", 17, "'x6' is not a number"},
                      Broken{"bad_index_order.lib", 5, "index_1 is not strictly increasing"},
                      Broken{"bad_unclosed_string.lib", 2, "string is not closed"},
                      Broken{"bad_unclosed_comment.lib", 3, "comment is not closed"}),
    [](const ::testing::TestParamInfo<Broken>& info) {
      std::string name = info.param.file;
      return name.substr(0, name.find('.'));
    });

TEST(LibertyParse, EmptyTextThrows) {
  EXPECT_THROW(parse("  /* nothing */ \n", "empty"), Error);
}

TEST(LibertyParse, TopLevelAttributeThrows) {
  EXPECT_THROW(parse("area : 1;\n", "attribute"), Error);
}

TEST(LibertyParse, MissingFileThrows) {
  EXPECT_THROW(parse_file(case_path("nokit_missing.lib")), Error);
}

}  // namespace
}  // namespace probearc::liberty
