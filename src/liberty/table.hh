#pragma once
#include <string>
#include <vector>

namespace obtra {

// An NLDM table in SI units: index_1 input transition (s), index_2 load (F), values (s).
struct Table2D {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;  // [i1][i2]
  // Bilinear interpolation inside the grid, linear extrapolation outside (as STA tools do).
  double lookup(double x1, double x2) const;
};

}  // namespace obtra
