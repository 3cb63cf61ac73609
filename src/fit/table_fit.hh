#pragma once
#include <utility>
#include <vector>

#include "liberty/table.hh"

namespace obtra {

// NLDM values chosen for the bilinear interpolation STA will do, not only for the nodes: a least-
// squares fit, in relative error, of the table's bilinear surface to the values measured at every
// node and at every cell's centre (the arithmetic midpoint of each index interval pair). A delay
// that is concave in slew and load sags by up to 5 % at the centres of the kit's 7x7 grid when the
// nodes are taken exactly; the fit splits that error between nodes and centres.
// centre[i][j] is the value at ((x_i + x_{i+1})/2, (y_j + y_{j+1})/2).
// A delay that changes sign (slow input, tiny load) has no meaningful relative error near zero:
// values are weighted as if they were at least this fraction of the table's median magnitude.
constexpr double kTableFitFloor = 0.05;
double tableFitFloor(const std::vector<std::vector<double>>& values);

Table2D fitTableToSamples(const std::vector<double>& index_1, const std::vector<double>& index_2,
                          const std::vector<std::vector<double>>& node,
                          const std::vector<std::vector<double>>& centre);

// The cells (i, j) whose centre the table t misses by more than tol (relative, with the fit's
// floor), and which of their intervals to split: the one whose curvature (the second difference of
// the measured nodes, times the interval squared) carries at least a third of the bilinear error,
// so that a surface bent only along slew does not get new load indices.
struct CentreMiss {
  size_t i, j;           // index_1 interval, index_2 interval
  bool split_1, split_2;
};
// abs_floor: a miss below it never counts (values near zero, where tol * |value| is below what the
// simulation resolves).
std::vector<CentreMiss> cellsMissingCentre(const Table2D& t, const std::vector<std::vector<double>>& node,
                                           const std::vector<std::vector<double>>& centre, double tol,
                                           double abs_floor = 0);

}  // namespace obtra
