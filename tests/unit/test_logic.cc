#include <gtest/gtest.h>

#include "kit/logic.hh"
#include "util/fs.hh"

using namespace obtra;

TEST(Logic, LibertyOperators) {
  auto f = BoolExpr::parse("(!A1&!B1) | (!A2&!B1)");
  EXPECT_TRUE(f.eval({{"A1", false}, {"A2", true}, {"B1", false}}));
  EXPECT_FALSE(f.eval({{"A1", true}, {"A2", true}, {"B1", false}}));
  EXPECT_FALSE(f.eval({{"A1", false}, {"A2", false}, {"B1", true}}));
  auto x = BoolExpr::parse("(A&!B) | (!A&B)");
  auto y = BoolExpr::parse("A^B");
  for (bool a : {false, true})
    for (bool b : {false, true}) EXPECT_EQ(x.eval({{"A", a}, {"B", b}}), y.eval({{"A", a}, {"B", b}}));
  EXPECT_TRUE(BoolExpr::parse("A B'").eval({{"A", true}, {"B", false}}));
  EXPECT_TRUE(BoolExpr::parse("A+B*C").eval({{"A", false}, {"B", true}, {"C", true}}));
  EXPECT_EQ(BoolExpr::parse("(A0&!S) | (A1&S)").variables().size(), 3u);
}

TEST(Logic, MalformedFunctionIsAnError) {
  EXPECT_THROW(BoolExpr::parse("(A&B"), Error);
  EXPECT_THROW(BoolExpr::parse("A&"), Error);
  EXPECT_THROW(BoolExpr::parse("A)"), Error);
}
