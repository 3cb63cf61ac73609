#include "charz/arcs.hh"

#include <fmt/format.h>

#include <set>

#include "kit/logic.hh"
#include "util/fs.hh"

namespace obtra {

std::string senseName(TimingSense s) {
  switch (s) {
    case TimingSense::positive_unate: return "positive_unate";
    case TimingSense::negative_unate: return "negative_unate";
    case TimingSense::non_unate: return "non_unate";
  }
  return "?";
}

std::string Arc::label() const {
  std::string s = related_pin + "->" + output_pin;
  if (!when.empty()) s += " when " + when;
  else if (!shipped_sense.empty()) s += shipped_sense == "positive_unate" ? " (+)" : shipped_sense == "negative_unate" ? " (-)" : "";
  return s;
}

bool Arc::matches(const LibGroup& t) const {
  return t.attrUnquoted("related_pin") == related_pin && t.attrUnquoted("when") == when &&
         (shipped_sense.empty() || t.attrUnquoted("timing_sense") == shipped_sense);
}

static std::vector<std::string> pinsWithDirection(const LibGroup& cell, const std::string& dir) {
  std::vector<std::string> out;
  for (auto* p : cell.groupsOf("pin"))
    if (p->attrUnquoted("direction") == dir) out.push_back(p->name());
  return out;
}
std::vector<std::string> inputPins(const LibGroup& cell) { return pinsWithDirection(cell, "input"); }
std::vector<std::string> outputPins(const LibGroup& cell) { return pinsWithDirection(cell, "output"); }

std::vector<std::map<std::string, bool>> pinAssignments(const std::vector<std::string>& pins) {
  std::vector<std::map<std::string, bool>> out;
  size_t n = pins.size();
  for (size_t v = 0; v < (size_t{1} << n); ++v) {
    std::map<std::string, bool> a;
    for (size_t k = 0; k < n; ++k) a[pins[k]] = (v >> (n - 1 - k)) & 1;
    out.push_back(a);
  }
  return out;
}

std::vector<Arc> cellArcs(const LibGroup& cell) {
  std::vector<Arc> arcs;
  auto inputs = inputPins(cell);
  for (auto* pin : cell.groupsOf("pin")) {
    if (pin->attrUnquoted("direction") != "output") continue;
    std::string fn = pin->attrUnquoted("function");
    if (fn.empty()) continue;  // sequential or tristate outputs are not combinational arcs
    BoolExpr f = BoolExpr::parse(fn);
    std::set<std::pair<std::string, std::string>> seen;
    for (auto* t : pin->groupsOf("timing")) {
      std::string tt = t->attrUnquoted("timing_type");
      if (!tt.empty() && tt != "combinational") continue;
      Arc a;
      a.related_pin = t->attrUnquoted("related_pin");
      a.output_pin = pin->name();
      a.when = t->attrUnquoted("when");
      a.sdf_cond = t->attrUnquoted("sdf_cond");
      a.shipped_sense = t->attrUnquoted("timing_sense");
      if (!seen.insert({a.related_pin, a.when + "|" + a.shipped_sense}).second) continue;
      std::vector<std::string> side;
      for (auto& i : inputs)
        if (i != a.related_pin) side.push_back(i);
      BoolExpr when = BoolExpr::parse(a.when.empty() ? "1" : a.when);
      bool found = false;
      for (auto& s : pinAssignments(side)) {
        if (!when.eval(s)) continue;
        auto lo = s, hi = s;
        lo[a.related_pin] = false;
        hi[a.related_pin] = true;
        bool y0 = f.eval(lo), y1 = f.eval(hi);
        if (y0 == y1) continue;
        TimingSense sense = y1 ? TimingSense::positive_unate : TimingSense::negative_unate;
        if (!a.shipped_sense.empty() && a.shipped_sense != "non_unate" && senseName(sense) != a.shipped_sense) continue;
        if (!found) {
          a.side = s;
          a.sense = sense;
          found = true;
        } else if (sense == a.sense && a.when.empty()) {
          a.other_sides.push_back(s);
        }
      }
      if (!found)
        throw Error(fmt::format("cell {}: arc {} does not switch {} ({}) under any side-input state", cell.name(),
                                a.related_pin, a.output_pin, a.shipped_sense));
      arcs.push_back(a);
    }
  }
  return arcs;
}

}  // namespace obtra
