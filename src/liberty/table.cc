#include "liberty/table.hh"

#include "util/fs.hh"

namespace obtra {

static size_t segment(const std::vector<double>& ix, double x) {
  if (ix.size() < 2) throw Error("table axis with fewer than two points");
  size_t k = 0;
  while (k + 2 < ix.size() && x > ix[k + 1]) ++k;
  return k;
}

double Table2D::lookup(double x1, double x2) const {
  size_t i = segment(index_1, x1), j = segment(index_2, x2);
  double u = (x1 - index_1[i]) / (index_1[i + 1] - index_1[i]);
  double v = (x2 - index_2[j]) / (index_2[j + 1] - index_2[j]);
  return (1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j] + (1 - u) * v * values[i][j + 1] +
         u * v * values[i + 1][j + 1];
}

}  // namespace obtra
