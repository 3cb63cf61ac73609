#include <gtest/gtest.h>

#include "liberty/table.hh"
#include "util/fs.hh"

using namespace obtra;

TEST(Table, BilinearIsExactOnBilinearSurfaces) {
  Table2D t;
  t.index_1 = {1, 2, 4};
  t.index_2 = {10, 30};
  auto f = [](double x, double y) { return 3 + 2 * x + 0.5 * y + 0.1 * x * y; };
  for (double x : t.index_1) {
    t.values.push_back({});
    for (double y : t.index_2) t.values.back().push_back(f(x, y));
  }
  EXPECT_NEAR(t.lookup(1.5, 17), f(1.5, 17), 1e-12);
  EXPECT_NEAR(t.lookup(3.3, 29), f(3.3, 29), 1e-12);
  EXPECT_NEAR(t.lookup(5, 40), f(5, 40), 1e-12);  // linear extrapolation beyond the last index
  EXPECT_NEAR(t.lookup(2, 30), f(2, 30), 1e-12);
}

#include "charz/nldm.hh"

TEST(Table, FineGridKeepsEveryShippedIndexAndAddsGeometricMidpoints) {
  std::vector<double> ix = {0.01, 0.04, 0.16};
  auto f = refineGeometric(ix);
  ASSERT_EQ(f.size(), 5u);
  EXPECT_DOUBLE_EQ(f[0], 0.01);
  EXPECT_DOUBLE_EQ(f[2], 0.04);
  EXPECT_DOUBLE_EQ(f[4], 0.16);
  EXPECT_NEAR(f[1], 0.02, 1e-15);
  EXPECT_NEAR(f[3], 0.08, 1e-15);
  // A zero first index (some loads start at 0) takes the arithmetic midpoint.
  auto z = refineGeometric({0.0, 2.0});
  EXPECT_DOUBLE_EQ(z[1], 1.0);
  EXPECT_EQ(parseGrid("fine"), IndexGrid::fine);
  EXPECT_THROW(parseGrid("dense"), Error);
  EXPECT_EQ(fineTemplateName(13, 13), "del_1_13_13");
}
