#pragma once
#include <map>
#include <random>
#include <string>
#include <vector>

#include "charz/library.hh"
#include "report/stats.hh"

namespace obtra {

// Off-grid (slew, load): log-uniform over the table's span, at least 5 % from every index.
std::vector<std::pair<double, double>> drawOffGrid(const Table2D& t, int n, std::mt19937& rng);

// Direct ngspice values at given points of each (cell, arc) of lib, each point at its own T and V;
// where lib's tables keep the worst over side states, so does the direct value. One pool runs all.
using ArcKey = std::pair<size_t, size_t>;  // cell, arc
std::map<ArcKey, std::vector<ArcPoint>> directWorstOverSides(Runner& runner, const Pdk& pdk, const LibraryRequest& req,
                                                             const LibraryResult& lib,
                                                             const std::map<ArcKey, std::vector<ArcCondPoint>>& points);

// A library's tables looked up bilinearly (as STA does) at off-grid points, against direct ngspice
// runs at the library's own (corner, T, V); where a table keeps the worst over side states, so does
// the direct value. One pool runs every arc.
struct HeldOutCell {
  std::string liberty_name;
  std::map<std::string, std::vector<ErrorSample>> by_kind;  // cell_rise ... fall_transition
};
std::vector<HeldOutCell> heldOutErrors(Runner& runner, const Pdk& pdk, const LibraryRequest& req,
                                       const LibraryResult& lib, int points_per_arc, unsigned seed);

}  // namespace obtra
