#pragma once
#include <vector>

#include "liberty/table.hh"

namespace obtra {

// NLDM values chosen for the bilinear interpolation STA will do, not only for the nodes: a least-
// squares fit, in relative error, of the table's bilinear surface to the values measured at every
// node and at every cell's centre (the arithmetic midpoint of each index interval pair). A delay
// that is concave in slew and load sags by up to 5 % at the centres of the kit's 7x7 grid when the
// nodes are taken exactly; the fit splits that error between nodes and centres.
// centre[i][j] is the value at ((x_i + x_{i+1})/2, (y_j + y_{j+1})/2).
Table2D fitTableToSamples(const std::vector<double>& index_1, const std::vector<double>& index_2,
                          const std::vector<std::vector<double>>& node,
                          const std::vector<std::vector<double>>& centre);

}  // namespace obtra
