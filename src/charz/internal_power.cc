#include "charz/internal_power.hh"

#include <fmt/format.h>

#include "util/fs.hh"

namespace obtra {

std::vector<PinPower> pinPowerTables(const CellTables& ct) {
  std::vector<PinPower> out;
  std::vector<std::vector<const ArcTables*>> members;
  for (auto& at : ct.arcs) {
    size_t k = 0;
    if (at.arc.when.empty())
      for (; k < out.size(); ++k)
        if (out[k].when.empty() && out[k].output_pin == at.arc.output_pin && out[k].related_pin == at.arc.related_pin)
          break;
    if (at.arc.when.empty() && k < out.size()) {
      members[k].push_back(&at);
      continue;
    }
    out.push_back({at.arc.output_pin, at.arc.related_pin, at.arc.when, {}, {}, 0});
    members.push_back({&at});
  }
  // The mean on the first arc's grid; the others' grids hold its nodes too (every arc starts from
  // the same refined shipped grid), so their lookups there read nodes or lie between close ones.
  for (size_t k = 0; k < out.size(); ++k) {
    const auto& m = members[k];
    for (auto [dst, src] : {std::pair{&PinPower::rise_power, &ArcTables::rise_power},
                            std::pair{&PinPower::fall_power, &ArcTables::fall_power}}) {
      Table2D t = m[0]->*src;
      for (size_t i = 0; i < t.index_1.size(); ++i)
        for (size_t j = 0; j < t.index_2.size(); ++j) {
          double sum = 0;
          for (auto* a : m) sum += (a->*src).lookup(t.index_1[i], t.index_2[j]);
          t.values[i][j] = sum / m.size();
        }
      out[k].*dst = t;
    }
    out[k].arcs = m.size();
  }
  return out;
}

std::vector<EntryError> powerEntryErrors(const CellTables& ours, const ShippedLibrary& shipped) {
  std::vector<EntryError> out;
  const LibGroup* cell = shipped.cell(ours.cell_full);
  if (!cell) throw Error("cell " + ours.cell_full + " not in " + shipped.path());
  for (const PinPower& pp : pinPowerTables(ours)) {
    const LibGroup* pin = cell->group("pin", pp.output_pin);
    const LibGroup* ref = nullptr;
    if (pin)
      for (auto* ip : pin->groupsOf("internal_power"))
        if (ip->attrUnquoted("related_pin") == pp.related_pin && ip->attrUnquoted("when") == pp.when) ref = ip;
    if (!ref || !ref->group("rise_power") || !ref->group("fall_power"))
      throw Error(fmt::format("shipped {} has no internal_power of {} {}->{}{}", shipped.path(), ours.cell_full,
                              pp.related_pin, pp.output_pin, pp.when.empty() ? "" : " when " + pp.when));
    const double tu = shipped.timeUnit(), cu = shipped.capUnit(), eu = shipped.energyUnit();
    Table2D rr = readTable(*ref->group("rise_power"), tu, cu, eu, shipped.path());
    Table2D rf = readTable(*ref->group("fall_power"), tu, cu, eu, shipped.path());
    std::string arc = pp.related_pin + "->" + pp.output_pin + (pp.when.empty() ? "" : " when " + pp.when);
    for (size_t i = 0; i < rr.index_1.size(); ++i)
      for (size_t j = 0; j < rr.index_2.size(); ++j) {
        double x = rr.index_1[i], y = rr.index_2[j];
        double o_r = pp.rise_power.lookup(x, y), o_f = pp.fall_power.lookup(x, y);
        double s_r = rr.values.at(i).at(j), s_f = rf.lookup(x, y);
        std::string where = fmt::format("slew {:.1f} ps, load {:.2f} fF", x * 1e12, y * 1e15);
        out.push_back({ours.cell_full, arc, "internal energy/cycle", {o_r + o_f, s_r + s_f, where}});
        out.push_back({ours.cell_full, arc, "rise_power", shareOfCycle(o_r, s_r, s_r + s_f, where)});
        out.push_back({ours.cell_full, arc, "fall_power", shareOfCycle(o_f, s_f, s_r + s_f, where)});
      }
  }
  return out;
}

}  // namespace obtra
