#include <gtest/gtest.h>

#include "common/error.hpp"
#include "logic/expression.hpp"

namespace probearc::logic {
namespace {

std::string truth(const std::string& text, const std::vector<std::string>& names) {
  const TruthTable table = Expression::parse(text).table(names);
  std::string rows;
  for (std::uint32_t row = 0; row < table.rows(); ++row) rows += table.at(row);
  return rows;
}

// KIT STRING FORMS
TEST(LogicExpression, KitForms) {
  EXPECT_EQ(truth("!(A^B)", {"A", "B"}), "1001");
  EXPECT_EQ(truth("(A^B)", {"A", "B"}), "0110");
  EXPECT_EQ(truth("!(A)", {"A"}), "10");
  EXPECT_EQ(truth("A", {"A"}), "01");
  EXPECT_EQ(truth("0", {"A"}), "00");
  EXPECT_EQ(truth("1", {"A"}), "11");
  EXPECT_EQ(truth("!(A+B+C+D)", {"A", "B", "C", "D"}), "1000000000000000");
  EXPECT_EQ(truth("CLK * int_GATE", {"CLK", "int_GATE"}), "0001");
  EXPECT_EQ(truth("(A2 * !B1 * B2 * !C1)", {"A2", "B1", "B2", "C1"}), "0000010000000000");
  const std::vector<std::string> five{"A", "B", "C", "D", "Y"};
  EXPECT_EQ(truth("!A&B&!C&D&!Y", five), truth("!A*B*!C*D*!Y", five));
  EXPECT_EQ(truth("!A&B&!C&D&!Y", five), "00000000001000000000000000000000");
  EXPECT_TRUE(equivalent("!((A1*A2)+(B1*B2)+C1)", "!((A1&A2)|(B1&B2)|C1)",
                         {"A1", "A2", "B1", "B2", "C1"}));
  EXPECT_TRUE(equivalent("(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))",
                         "(A0&!S0&!S1)|(A1&S0&!S1)|(A2&!S0&S1)|(A3&S0&S1)",
                         {"A0", "A1", "A2", "A3", "S0", "S1"}));
}

TEST(LogicExpression, OtherOperators) {
  EXPECT_EQ(truth("A'", {"A"}), "10");
  EXPECT_EQ(truth("(A B)'", {"A", "B"}), "1110");
  EXPECT_EQ(truth("A B", {"A", "B"}), "0001");
  EXPECT_EQ(truth("A !B", {"A", "B"}), "0100");
  EXPECT_EQ(truth("A+B", {"A", "B"}), "0111");
  EXPECT_EQ(truth("A''", {"A"}), "01");
  EXPECT_EQ(truth("  A |\tB  ", {"A", "B"}), "0111");
}

TEST(LogicExpression, Precedence) {
  const std::vector<std::string> names{"A", "B", "C"};
  EXPECT_TRUE(equivalent("A|B&C", "A|(B&C)", names));
  EXPECT_FALSE(equivalent("A|B&C", "(A|B)&C", names));
  EXPECT_TRUE(equivalent("A&B^C", "A&(B^C)", names));
  EXPECT_FALSE(equivalent("A&B^C", "(A&B)^C", names));
  EXPECT_TRUE(equivalent("!A&B", "(!A)&B", names));
  EXPECT_TRUE(equivalent("A B+C", "(A&B)|C", names));
  EXPECT_TRUE(equivalent("A^B^C", "(A^B)^C", names));
}

TEST(LogicExpression, Evaluate) {
  const Expression e = Expression::parse("!(A^B)");
  EXPECT_TRUE(e.evaluate({{"A", true}, {"B", true}}));
  EXPECT_FALSE(e.evaluate({{"A", true}, {"B", false}}));
  EXPECT_THROW(e.evaluate({{"A", true}}), Error);
  EXPECT_EQ(e.pins(), (std::vector<std::string>{"A", "B"}));
}

TEST(LogicExpression, Equivalent) {
  const std::vector<std::string> names{"A", "B"};
  EXPECT_TRUE(equivalent("!(A&B)", "!A|!B", names));
  EXPECT_FALSE(equivalent("!(A&B)", "!A&!B", names));
  EXPECT_FALSE(equivalent("A", "B", names));
  EXPECT_THROW(equivalent("A", "C", names), Error);
  EXPECT_THROW(equivalent("A", "A&", names), Error);
}

// GARBLED INPUT
TEST(LogicExpression, GarbledThrows) {
  for (const char* text : {"", "   ", "A&", "&A", "(A", "A)", "A&&B", "A|*B", "!", "A # B",
                           "2", "1A", "A B)", "()", "A^", "'A", "A(B)", "\"A\""}) {
    EXPECT_THROW(Expression::parse(text), Error) << "\"" << text << "\"";
  }
}

TEST(LogicExpression, UnknownPinThrows) {
  EXPECT_THROW(Expression::parse("A&Q").table({"A", "B"}), Error);
  EXPECT_NO_THROW(Expression::parse("A&B").table({"A", "B"}));
}

}  // namespace
}  // namespace probearc::logic
