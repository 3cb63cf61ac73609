#include "liberty/table.hh"

#include "liberty/parser.hh"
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

Table2D readTable(const LibGroup& g, double time_unit, double cap_unit, double value_unit, const std::string& what) {
  auto* i1 = g.complexAttr("index_1");
  auto* i2 = g.complexAttr("index_2");
  auto* vals = g.complexAttr("values");
  if (!i1 || !i2 || !vals || i1->empty() || i2->empty()) throw Error(what + ": " + g.type + " without index_1, index_2 or values");
  Table2D t;
  t.index_1 = parseNumberList(i1->at(0));
  t.index_2 = parseNumberList(i2->at(0));
  for (auto& v : t.index_1) v *= time_unit;
  for (auto& v : t.index_2) v *= cap_unit;
  for (auto& row : *vals) {
    auto r = parseNumberList(row);
    for (auto& v : r) v *= value_unit;
    t.values.push_back(r);
  }
  return t;
}

}  // namespace obtra
