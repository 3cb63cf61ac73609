#include <gtest/gtest.h>

#include "liberty/table.hh"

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
