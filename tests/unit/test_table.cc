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

#include "fit/table_fit.hh"

// The refinement criterion of the fine grid: a bilinear surface needs no split; a surface that
// bends along index_1 in its last interval is split there, along index_1 only.
TEST(Table, CellsMissingCentreFindsOnlyTheCurvedCorner) {
  std::vector<double> x = {1, 2, 4, 8}, y = {1, 2, 4};
  auto bend = [](double a, double b) { return 10 + a + 2 * b + (a > 4 ? 3 * (a - 4) * (a - 4) : 0.0); };
  auto flat = [](double a, double b) { return 10 + a + 2 * b + 0.1 * a * b; };
  for (auto f : {+bend, +flat}) {
    std::vector<std::vector<double>> node(x.size(), std::vector<double>(y.size()));
    std::vector<std::vector<double>> ctr(x.size() - 1, std::vector<double>(y.size() - 1));
    for (size_t i = 0; i < x.size(); ++i)
      for (size_t j = 0; j < y.size(); ++j) node[i][j] = f(x[i], y[j]);
    for (size_t i = 0; i + 1 < x.size(); ++i)
      for (size_t j = 0; j + 1 < y.size(); ++j) ctr[i][j] = f(0.5 * (x[i] + x[i + 1]), 0.5 * (y[j] + y[j + 1]));
    auto miss = cellsMissingCentre(fitTableToSamples(x, y, node, ctr), node, ctr, 0.01);
    if (f == +flat) {
      EXPECT_TRUE(miss.empty());
      continue;
    }
    ASSERT_FALSE(miss.empty());
    bool split_here = false;
    for (auto& m : miss) {
      EXPECT_FALSE(m.split_2) << "the surface is linear along index_2 (cell " << m.i << "," << m.j << ")";
      split_here |= m.i == 2 && m.split_1;
    }
    EXPECT_TRUE(split_here);
  }
}
