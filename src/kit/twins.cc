#include "kit/twins.hh"

#include <fmt/format.h>

#include <map>

#include "util/fs.hh"

namespace obtra {

const std::vector<std::string>& twinCells() {
  static const std::vector<std::string> kCells = {"nand2_1", "inv_1",  "inv_8",  "nor3_2",
                                                  "a21oi_2", "xor2_1", "mux2i_1"};
  return kCells;
}

TwinInfo lookupTwin(const Pdk& pdk, const std::string& cell) {
  TwinInfo t;
  t.cell = cell;
  try {
    t.hd = readCell(pdk, CellLib::hd, cell, NetlistVariant::plain);
    t.in_hd = true;
  } catch (const Error&) {
  }
  try {
    t.hdll = readCell(pdk, CellLib::hdll, cell, NetlistVariant::plain);
    t.in_hdll = true;
  } catch (const Error&) {
  }
  return t;
}

std::string deviceSummary(const Subckt& c) {
  std::map<std::string, double> count;
  for (auto& f : c.fets) {
    std::string model = f.model.substr(f.model.rfind("__") + 2);
    count[fmt::format("{} W{:g}/L{:g}", model, f.w_um, f.l_um)] += f.m;
  }
  std::string s;
  for (auto& [k, n] : count) s += (s.empty() ? "" : ", ") + fmt::format("{} x{:g}", k, n);
  return s;
}

}  // namespace obtra
