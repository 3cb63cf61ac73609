#include "liberty/compare.hh"

#include <fmt/format.h>

#include <map>
#include <tuple>

#include "util/fs.hh"

namespace obtra {

Table2D shippedTable(const ShippedLibrary& lib, const std::string& cell_full, const Arc& arc,
                     const std::string& kind) {
  const LibGroup* cell = lib.cell(cell_full);
  const LibGroup* pin = cell ? cell->group("pin", arc.output_pin) : nullptr;
  if (pin)
    for (auto* t : pin->groupsOf("timing")) {
      if (!arc.matches(*t)) continue;
      const LibGroup* g = t->group(kind);
      if (!g) break;
      return readTable(*g, lib.timeUnit(), lib.capUnit(), lib.timeUnit(), lib.path());
    }
  throw Error("shipped " + lib.path() + " has no " + kind + " for " + cell_full + " " + arc.label());
}

std::vector<EntryError> entryErrors(const CellTables& ours, const ShippedLibrary& shipped) {
  std::vector<EntryError> out;
  for (auto& at : ours.arcs) {
    std::pair<const char*, const Table2D*> kinds[] = {{"cell_rise", &at.cell_rise},
                                                      {"rise_transition", &at.rise_transition},
                                                      {"cell_fall", &at.cell_fall},
                                                      {"fall_transition", &at.fall_transition}};
    for (auto [kind, tab] : kinds) {
      Table2D ref = shippedTable(shipped, ours.cell_full, at.arc, kind);
      // At the shipped nodes; a fine-grid table holds them as nodes too, so the lookup reads a node.
      for (size_t i = 0; i < ref.index_1.size(); ++i)
        for (size_t j = 0; j < ref.index_2.size(); ++j)
          out.push_back({ours.cell_full, at.arc.label(), kind,
                         {tab->lookup(ref.index_1[i], ref.index_2[j]), ref.values.at(i).at(j),
                          fmt::format("slew {:.1f} ps, load {:.2f} fF", ref.index_1[i] * 1e12, ref.index_2[j] * 1e15)}});
    }
  }
  return out;
}

std::vector<TableComparison> summarizeByTable(const std::vector<EntryError>& all) {
  std::vector<TableComparison> out;
  std::vector<std::vector<ErrorSample>> samples;
  std::map<std::tuple<std::string, std::string, std::string>, size_t> at;
  for (auto& e : all) {
    auto [it, fresh] = at.try_emplace({e.cell, e.arc, e.kind}, out.size());
    if (fresh) out.push_back({e.cell, e.arc, e.kind, {}}), samples.emplace_back();
    samples[it->second].push_back(e.sample);
  }
  for (size_t k = 0; k < out.size(); ++k) out[k].stats = summarize(samples[k]);
  return out;
}

std::vector<TableComparison> compareWithShipped(const CellTables& ours, const ShippedLibrary& shipped) {
  return summarizeByTable(entryErrors(ours, shipped));
}

std::vector<TableComparison> compareCapacitance(const CellTables& ours, const ShippedLibrary& shipped) {
  std::vector<TableComparison> out;
  const LibGroup* cell = shipped.cell(ours.cell_full);
  for (auto& at : ours.arcs) {
    const LibGroup* pin = cell ? cell->group("pin", at.arc.related_pin) : nullptr;
    if (!pin) continue;
    for (auto [kind, v] : {std::pair{"rise_capacitance", at.cap_rise}, std::pair{"fall_capacitance", at.cap_fall}}) {
      std::string ref = pin->attrUnquoted(kind);
      if (ref.empty()) continue;
      out.push_back({ours.cell_full, at.arc.related_pin, kind,
                     summarize({{v, std::stod(ref) * shipped.capUnit(), "pin " + at.arc.related_pin}})});
    }
  }
  return out;
}

std::string comparisonMarkdown(const std::vector<TableComparison>& rows) {
  std::string s = "| cell | arc | table | points | median abs | median signed | worst | worst at |\n"
                  "|---|---|---|---|---|---|---|---|\n";
  for (auto& r : rows)
    s += fmt::format("| {} | {} | {} | {} | {:.1f} % | {} | {} | {} |\n", r.cell, r.arc, r.kind, r.stats.n,
                     r.stats.median_abs * 100, pct(r.stats.median_signed), pct(r.stats.worst_signed),
                     r.stats.worst_where);
  return s;
}

}  // namespace obtra
