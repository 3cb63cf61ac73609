#pragma once
#include <string>
#include <vector>

namespace obtra {

struct LibGroup;

// An NLDM table in SI units: index_1 input transition (s), index_2 load (F), values (s).
struct Table2D {
  std::vector<double> index_1, index_2;
  std::vector<std::vector<double>> values;  // [i1][i2]
  // Bilinear interpolation inside the grid, linear extrapolation outside (as STA tools do).
  double lookup(double x1, double x2) const;
};

// A Liberty table group (cell_rise, rise_power, ...) in SI units: indices by the library's time and
// capacitance units, values by value_unit (time for timing tables, V^2*C for power tables). Error
// naming `what` when an index or the values are missing.
Table2D readTable(const LibGroup& g, double time_unit, double cap_unit, double value_unit, const std::string& what);

}  // namespace obtra
