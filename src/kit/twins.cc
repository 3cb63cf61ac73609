#include "kit/twins.hh"

#include <fmt/format.h>

#include <algorithm>
#include <cctype>
#include <map>
#include <mutex>
#include <set>

#include "util/fs.hh"

namespace obtra {

const std::vector<std::string>& twinCells() {
  static const std::vector<std::string> kCells = {"nand2_1", "inv_1",  "inv_8",  "nor3_2",
                                                  "a21oi_2", "xor2_1", "mux2i_1"};
  return kCells;
}

const std::vector<std::string>& mappingCells() {
  static const std::vector<std::string> kCells = {"buf_1"};
  return kCells;
}

std::vector<std::string> libertyCellList(const std::string& s) {
  std::vector<std::string> v;
  if (s == "twins") {
    v = twinCells();
    v.insert(v.end(), mappingCells().begin(), mappingCells().end());
    return v;
  }
  size_t from = 0;
  while (from <= s.size()) {
    size_t to = s.find(',', from);
    if (to == std::string::npos) to = s.size();
    if (to > from) v.push_back(s.substr(from, to - from));
    from = to + 1;
  }
  return v;
}

// The subckt names of a kit netlist, lower case, read once per file per process. A file that
// cannot be read is an Error naming it: only a file read fine can say that a cell is absent.
static const std::set<std::string>& twinNetlistCells(const std::string& path, const std::string& lib_name) {
  static std::mutex mu;
  static std::map<std::string, std::set<std::string>> memo;
  std::lock_guard<std::mutex> lock(mu);
  if (auto it = memo.find(path); it != memo.end()) return it->second;
  std::string text;
  try {
    text = readFile(path);
  } catch (const Error& e) {
    throw Error(fmt::format("cannot read the {} netlist {}: {}", lib_name, path, e.what()));
  }
  std::set<std::string> names;
  for (auto n : subcktNames(text)) {
    std::transform(n.begin(), n.end(), n.begin(), [](unsigned char c) { return std::tolower(c); });
    names.insert(n);
  }
  return memo.emplace(path, std::move(names)).first->second;
}

TwinInfo lookupTwin(const Pdk& pdk, const std::string& cell) {
  TwinInfo t;
  t.cell = cell;
  for (CellLib lib : {CellLib::hd, CellLib::hdll}) {
    std::string full = libName(lib) + "__" + cell;
    std::transform(full.begin(), full.end(), full.begin(), [](unsigned char c) { return std::tolower(c); });
    // Absent: the netlist was read and has no such subckt. Any other failure (the file cannot be
    // read, the cell's subckt is malformed) is an Error naming the file, never "absent".
    if (!twinNetlistCells(pdk.cellNetlist(lib), libName(lib)).count(full)) continue;
    Subckt c = readCell(pdk, lib, cell, NetlistVariant::plain);
    if (lib == CellLib::hd) {
      t.hd = std::move(c);
      t.in_hd = true;
    } else {
      t.hdll = std::move(c);
      t.in_hdll = true;
    }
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
