// ----------------------------------------------------------------------------
// test_liberty_expression.cpp : boolean expression evaluator
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "liberty/expression.h"

using peel::liberty::Expression;

namespace {

bool eval(const std::string& text, std::map<std::string, bool> values) {
  return Expression::parse(text).evaluate(values);
}

// the truth table as a bit string, first variable most significant
std::string table(const std::string& text, const std::vector<std::string>& variables) {
  Expression expression = Expression::parse(text);
  std::string bits;
  for (const auto& vector : peel::liberty::all_vectors(variables)) bits += expression.evaluate(vector) ? '1' : '0';
  return bits;
}

}  // namespace

TEST(LibertyExpression, Operators) {
  EXPECT_EQ(table("A&B", {"A", "B"}), "0001");
  EXPECT_EQ(table("A*B", {"A", "B"}), "0001");
  EXPECT_EQ(table("A B", {"A", "B"}), "0001");
  EXPECT_EQ(table("A|B", {"A", "B"}), "0111");
  EXPECT_EQ(table("A+B", {"A", "B"}), "0111");
  EXPECT_EQ(table("A^B", {"A", "B"}), "0110");
  EXPECT_EQ(table("!A", {"A"}), "10");
  EXPECT_EQ(table("A'", {"A"}), "10");
  EXPECT_EQ(table("A''", {"A"}), "01");
  EXPECT_EQ(table("(A+B)'", {"A", "B"}), "1000");
  EXPECT_EQ(table("1", {"A"}), "11");
  EXPECT_EQ(table("0", {"A"}), "00");
}

TEST(LibertyExpression, Precedence) {
  // & above |
  EXPECT_EQ(table("A|B&C", {"A", "B", "C"}), table("A|(B&C)", {"A", "B", "C"}));
  // ^ above &, as OpenSTA reads it
  EXPECT_EQ(table("A&B^C", {"A", "B", "C"}), table("A&(B^C)", {"A", "B", "C"}));
  // ! binds to the next operand only
  EXPECT_EQ(table("!A&B", {"A", "B"}), "0100");
  EXPECT_EQ(table("!(A&B)", {"A", "B"}), "1110");
}

TEST(LibertyExpression, KitFunctions) {
  const std::string sum = "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)";
  EXPECT_EQ(table(sum, {"A", "B", "CIN"}), table("A^B^CIN", {"A", "B", "CIN"}));
  EXPECT_EQ(table("(!A0&!S) | (!A1&S)", {"A0", "A1", "S"}), "11100100");
  EXPECT_EQ(Expression::parse("(!A1_N&!A2_N) | (B1&B2)").variables().size(), 4u);
}

TEST(LibertyExpression, Implication) {
  EXPECT_TRUE(peel::liberty::implies(Expression::parse("A&!B&C"), Expression::parse("A&C")));
  EXPECT_FALSE(peel::liberty::implies(Expression::parse("A&C"), Expression::parse("A&!B&C")));
  EXPECT_TRUE(peel::liberty::implies(Expression::parse("A"), Expression::parse("1")));
}

TEST(LibertyExpression, GarbledExpressionsThrow) {
  EXPECT_THROW(Expression::parse(""), std::runtime_error);
  EXPECT_THROW(Expression::parse("(A&B"), std::runtime_error);
  EXPECT_THROW(Expression::parse("A&"), std::runtime_error);
  EXPECT_THROW(Expression::parse("A)"), std::runtime_error);
  EXPECT_THROW(Expression::parse("A % B"), std::runtime_error);
  EXPECT_THROW(eval("A&B", {{"A", true}}), std::runtime_error);
}
